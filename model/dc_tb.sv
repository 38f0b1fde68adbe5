// Runs the model at a fixed trim code and DC input, and lists its bits.
`timescale 1ns/1ps
module cavsd2_dc_tb;

  localparam real HALF_PERIOD = 122.0703125;

  logic clk = 1'b0;
  real vin;
  logic cal;
  logic [5:0] trim;
  logic dout;

  cavsd2_model dut (.clk, .vin, .cal, .trim, .dout);

  always #(HALF_PERIOD) clk = ~clk;

  initial begin
    string bits_path;
    int skip, counted, handle, code, cal_level;

    // Set here, not in the declarations, so that Verilator cannot run an
    // initializer after these lines.
    cal = 1'b0;
    trim = 6'd32;
    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "dc_tb: no +bits=PATH given");
    if (!$value$plusargs("vin=%f", vin)) $fatal(1, "dc_tb: no +vin=VOLTS given");
    if (!$value$plusargs("skip=%d", skip)) skip = 0;
    if (!$value$plusargs("counted=%d", counted)) counted = 256;
    if ($value$plusargs("trim=%d", code)) trim = code;
    if ($value$plusargs("cal=%d", cal_level)) cal = cal_level != 0;

    handle = $fopen(bits_path, "w");
    if (handle == 0) $fatal(1, "dc_tb: cannot write %s", bits_path);
    for (int n = -skip; n < counted; n++) begin
      @(negedge clk);
      if ($isunknown(dout)) $fatal(1, "dc_tb: dout is X at cycle %0d", n);
      if (n >= 0) $fdisplay(handle, "%0d", dout ? 1 : -1);
    end
    $fclose(handle);
    $display("dc_tb: done");
    $finish;
  end

endmodule
