`timescale 1ns/1ps
// Runs one calibration of cavsd2_cal around the model and prints its result.
module cal_tb;

    localparam real HALF_PERIOD = 122.0703125;
    localparam int  CYCLE_LIMIT = 26000;
    localparam real SKEW = 10.0;   // ns after a rising edge at which outputs are read and start moves

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       cal;
    logic [5:0] trim;
    logic       cal_done;
    logic       dout;
    real        vin = 0.0;

    cavsd2_cal dut (.clk, .rst_n, .start, .dout, .cal, .trim, .cal_done);
    cavsd2_model model (.clk, .vin, .cal, .trim, .dout);

    always #HALF_PERIOD clk = ~clk;

    // OUTPUT CHECK
    // Icarus 13 misreads $isunknown of a concatenation, so the outputs are gathered first.
    logic [7:0] outputs;
    int unknowns = 0;
    assign outputs = {cal, trim, cal_done};
    always @(negedge clk) begin
        if ($isunknown(outputs)) unknowns++;
    end

    task automatic calibrate(input int index, input int interrupt_at);
        int cycles;
        cycles = 0;
        start = 1'b1;
        @(posedge clk);
        #SKEW start = 1'b0;
        while (cal_done !== 1'b1 && cycles < CYCLE_LIMIT) begin
            @(posedge clk);
            cycles++;
            #SKEW start = (cycles == interrupt_at);
            if (cal_done !== 1'b1 && cal !== 1'b1) begin
                $display("error: cal low at cycle %0d of search %0d", cycles, index);
                $finish;
            end
        end
        if (cal_done !== 1'b1) begin
            $display("error: no cal_done within %0d cycles", CYCLE_LIMIT);
            $finish;
        end
        $display("final_code %0d", trim);
        $display("cycles %0d", cycles);
    endtask

    // STIMULUS
    int lead;
    int interrupt_at;
    int searches;

    initial begin
        if (!$value$plusargs("lead=%d", lead)) lead = 4;
        if (!$value$plusargs("interrupt=%d", interrupt_at)) interrupt_at = -1;
        if (!$value$plusargs("searches=%d", searches)) searches = 1;
        if (!$value$plusargs("vin=%f", vin)) vin = 0.0;

        // Reset falls after time 0 so that its edge is seen. With lead 0 the first rising edge
        // samples start, and the model begins the search from its initial state.
        #1 rst_n = 1'b0;
        #(HALF_PERIOD / 2) rst_n = 1'b1;
        repeat (lead) @(posedge clk);
        #SKEW;

        for (int index = 0; index < searches; index++) begin
            calibrate(index, interrupt_at);
            repeat (3) @(posedge clk);
            #SKEW;
            if (cal !== 1'b0 || cal_done !== 1'b1) begin
                $display("error: cal %b cal_done %b after the search", cal, cal_done);
                $finish;
            end
        end

        $display("unknowns %0d", unknowns);
        $display("end");
        $finish;
    end

endmodule
