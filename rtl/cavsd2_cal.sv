// Offset calibration of cavsd2 by a six-step weighted successive approximation.
module cavsd2_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       dout,
    output logic       cal,
    output logic [5:0] trim,
    output logic       cal_done
);

    // SEQUENCE
    localparam logic [11:0] SETTLE_LAST = 12'd127;
    localparam logic [11:0] WAIT_LAST   = 12'd15;
    localparam logic [11:0] COUNT_LAST  = 12'd4095;
    localparam logic [5:0]  MID_CODE    = 6'd32;

    // 0.38 mV / 0.6 V of the window's total weight, 2048 x 2049
    localparam logic signed [23:0] THRESHOLD = 24'sd2658;

    typedef enum logic [2:0] {
        IDLE   = 3'd0,
        SETTLE = 3'd1,
        WAIT   = 3'd2,
        COUNT  = 3'd3,
        DONE   = 3'd4
    } state_t;

    state_t            state;
    logic [11:0]       position;    // cycle within the current phase
    logic [2:0]        bit_index;   // trial bit of trim
    logic signed [23:0] sum;        // weighted sum of +-1 over the window
    logic              dout_fall;

    // BIT ON THE FALLING EDGE
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) dout_fall <= 1'b0;
        else        dout_fall <= dout;
    end

    // TRIANGLE WINDOW
    logic [11:0]        weight;
    logic signed [23:0] sum_next;
    logic               offset_high;

    assign weight      = position[11] ? {1'b0, ~position[10:0]} + 12'd1 : {1'b0, position[10:0]} + 12'd1;
    assign sum_next    = dout_fall ? sum + $signed({12'd0, weight}) : sum - $signed({12'd0, weight});
    assign offset_high = sum_next > THRESHOLD;

    // CONTROL
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            position  <= '0;
            bit_index <= 3'd5;
            sum       <= '0;
            trim      <= MID_CODE;
            cal       <= 1'b0;
            cal_done  <= 1'b0;
        end else begin
            case (state)
                IDLE, DONE: begin
                    if (start) begin
                        state     <= SETTLE;
                        position  <= '0;
                        bit_index <= 3'd5;
                        trim      <= MID_CODE;
                        cal       <= 1'b1;
                        cal_done  <= 1'b0;
                    end
                end

                SETTLE: begin
                    if (position == SETTLE_LAST) begin
                        state    <= WAIT;
                        position <= '0;
                    end else begin
                        position <= position + 12'd1;
                    end
                end

                WAIT: begin
                    if (position == WAIT_LAST) begin
                        state    <= COUNT;
                        position <= '0;
                        sum      <= '0;
                    end else begin
                        position <= position + 12'd1;
                    end
                end

                COUNT: begin
                    sum      <= sum_next;
                    position <= position + 12'd1;
                    if (position == COUNT_LAST) begin
                        // The transfer rises with the code, so an offset above the threshold clears the trial bit.
                        if (offset_high) trim[bit_index] <= 1'b0;
                        if (bit_index == 3'd0) begin
                            state    <= DONE;
                            cal      <= 1'b0;
                            cal_done <= 1'b1;
                        end else begin
                            state                   <= WAIT;
                            trim[bit_index - 3'd1]  <= 1'b1;
                            bit_index               <= bit_index - 3'd1;
                        end
                    end
                end

                default: begin
                    state    <= IDLE;
                    cal      <= 1'b0;
                    cal_done <= 1'b0;
                end
            endcase
        end
    end

endmodule
