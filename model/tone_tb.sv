// Calibrates the model through the calibration FSM, then records its bits for a tone.
`timescale 1ns/1ps
module cavsd2_tone_tb;

  localparam real HALF_PERIOD = 122.0703125;
  localparam real PI = 3.14159265358979;
  localparam int CAL_LIMIT = 26000;    // cycles from start to cal_done

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  real vin = 0.0;
  logic dout;
  logic cal;
  logic [5:0] trim;
  logic cal_done;

  cavsd2_cal fsm (.clk, .rst_n, .start, .dout, .cal, .trim, .cal_done);
  cavsd2_model dut (.clk, .vin, .cal, .trim, .dout);

  always #(HALF_PERIOD) clk = ~clk;

  initial begin
    string bits_path;
    int record, bin, settle, handle, cycles;
    real amplitude;

    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "tone_tb: no +bits=PATH given");
    if (!$value$plusargs("record=%d", record)) record = 65536;
    if (!$value$plusargs("bin=%d", bin)) bin = 37;
    if (!$value$plusargs("settle=%d", settle)) settle = 512;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.3;

    // RESET AND START
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;

    // CALIBRATION
    cycles = 1;
    while (cal_done !== 1'b1) begin
      @(posedge clk);
      cycles++;
      if ($isunknown({cal, trim, cal_done})) $fatal(1, "tone_tb: X on the FSM outputs at cycle %0d", cycles);
      if (cycles > CAL_LIMIT) $fatal(1, "tone_tb: no cal_done within %0d cycles", CAL_LIMIT);
    end
    $display("final_code = %0d", trim);
    $display("cal_cycles = %0d", cycles);

    // TONE
    // The tone runs through the settling cycles as well, so it starts without a step.
    handle = $fopen(bits_path, "w");
    if (handle == 0) $fatal(1, "tone_tb: cannot write %s", bits_path);
    for (int n = -settle; n < record; n++) begin
      @(posedge clk);
      vin = amplitude * $sin(2.0 * PI * bin * n / record);
      @(negedge clk);
      if ($isunknown(dout)) $fatal(1, "tone_tb: dout is X at sample %0d", n);
      if (n >= 0) $fdisplay(handle, "%0d", dout ? 1 : -1);
    end
    $fclose(handle);
    $display("tone_tb: done");
    $finish;
  end

endmodule
