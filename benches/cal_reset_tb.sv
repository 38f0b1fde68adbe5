`timescale 1ns/1ps
// Reset of cavsd2_cal from unknown and random states, on the RTL or a gate netlist.
module cal_reset_tb;

    localparam real HALF_PERIOD = 122.0703125;
    localparam int  TRIALS = 12;
    localparam int  RUN_LIMIT = 26000;
    localparam int  AFTER_RESET = 300;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start;
    logic       dout;
    logic       cal;
    logic [5:0] trim;
    logic       cal_done;
    logic [7:0] outputs;

    cavsd2_cal dut (.clk, .rst_n, .start, .dout, .cal, .trim, .cal_done);

    assign outputs = {cal, trim, cal_done};

    always #HALF_PERIOD clk = ~clk;

    integer seed;
    int unknowns = 0;
    int wrong = 0;
    int samples = 0;

    // $random with its own seed variable repeats from run to run in Icarus.
    function automatic int draw(input int top);
        draw = {$random(seed)} % (top + 1);
    endfunction

    function automatic logic random_level(input int x_share);
        int value;
        value = draw(99);
        if (value < x_share) return 1'bx;
        return value[0];
    endfunction

    // UNKNOWN COUNT
    task automatic count_unknowns();
        for (int i = 0; i < 8; i++) begin
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknowns++;
        end
        samples++;
    endtask

    // RANDOM RUN
    task automatic run_random(input int cycles, input int x_share);
        for (int n = 0; n < cycles; n++) begin
            @(negedge clk);
            #1;
            start = (draw(63) == 0) ? random_level(x_share) : 1'b0;
            dout = random_level(x_share);
        end
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed)) seed = 1;

        // Inputs start unknown and reset is low from the first instant, so every register powers up as X.
        rst_n = 1'b0;
        start = 1'bx;
        dout = 1'bx;

        for (int trial = 0; trial < TRIALS; trial++) begin
            // STATE BEFORE RESET
            if (trial > 0) run_random(draw(RUN_LIMIT), 0);

            // RESET AT A RANDOM INSTANT
            #(draw(240) + 1.0);
            rst_n = 1'b0;
            run_random(draw(3) + 1, 30);
            #(draw(100) + 1.0);
            start = 1'b0;
            dout = random_level(0);
            rst_n = 1'b1;

            // RESET VALUES
            #1;
            count_unknowns();
            if (outputs !== {1'b0, 6'd32, 1'b0}) begin
                $display("wrong reset value %b in trial %0d", outputs, trial);
                wrong++;
            end

            // CYCLES AFTER RELEASE
            for (int n = 0; n < AFTER_RESET; n++) begin
                @(negedge clk);
                count_unknowns();
                #1;
                start = (draw(63) == 0);
                dout = draw(1);
                @(posedge clk);
                #2;
                count_unknowns();
            end
        end

        $display("samples %0d", samples);
        $display("reset_wrong %0d", wrong);
        $display("reset_unknowns %0d", unknowns);
        $display("end");
        $finish;
    end

endmodule
