// Trim-code search at start-up, kept outside track_hold.
//
// When start is seen high after a release of pd, the block bisects over the
// trim codes 0 to 7, holding each trial code for CHECK_PERIODS clk periods and
// then taking the settling verdict for it from settled. It ends on the lowest
// passing code, and if none of the trials passes it holds code 7 and raises
// miss. The result and done are then held until pd.

module trim_search #(
    parameter int CHECK_PERIODS = 4
) (
    input  logic       clk,
    input  logic       pd,
    input  logic       start,
    input  logic       settled,
    output logic [2:0] code,
    output logic       done,
    output logic       miss
);

    localparam int COUNT_BITS = $clog2(CHECK_PERIODS + 1);
    localparam logic [2:0] FIRST_CODE = 3'd3;
    localparam logic [2:0] TOP_CODE = 3'd7;
    localparam logic [COUNT_BITS-1:0] LAST_COUNT = CHECK_PERIODS - 1;

    if (CHECK_PERIODS < 1)
        $error("CHECK_PERIODS must be at least 1");

    localparam logic [1:0] IDLE = 2'd0;
    localparam logic [1:0] BISECT = 2'd1;
    localparam logic [1:0] TOP = 2'd2;
    localparam logic [1:0] FINISHED = 2'd3;

    logic [1:0]            state;
    logic [2:0]            low;
    logic [2:0]            high;
    logic [COUNT_BITS-1:0] count;

    logic       checked;
    logic [3:0] next_low;
    logic [2:0] next_high;
    logic [3:0] span;

    // verdict on the code now on the pins
    assign checked = count >= LAST_COUNT;

    // The lower bound is one bit wider than the code, because a failing code 7
    // (reachable only from a state that reset never gives) would wrap it to 0
    // and restart the bisection.
    always_comb begin
        if (settled) begin
            next_low  = {1'b0, low};
            next_high = code;
        end else begin
            next_low  = {1'b0, code} + 4'd1;
            next_high = high;
        end
        span = next_low + {1'b0, next_high};
    end

    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            state <= IDLE;
            low   <= 3'd0;
            high  <= TOP_CODE;
            count <= '0;
            code  <= FIRST_CODE;
            done  <= 1'b0;
            miss  <= 1'b0;
        end else if (!done) begin
            case (state)
                IDLE:
                    if (start) begin
                        state <= BISECT;
                        low   <= 3'd0;
                        high  <= TOP_CODE;
                        count <= '0;
                        code  <= FIRST_CODE;
                    end

                BISECT:
                    if (!checked)
                        count <= count + 1'b1;
                    else if (next_low < {1'b0, next_high}) begin
                        low   <= next_low[2:0];
                        high  <= next_high;
                        count <= '0;
                        code  <= span[3:1];
                    end else if (next_high == TOP_CODE) begin
                        // no trial passed, and code 7 itself is not tried yet
                        state <= TOP;
                        count <= '0;
                        code  <= TOP_CODE;
                    end else begin
                        state <= FINISHED;
                        code  <= next_high;
                        done  <= 1'b1;
                    end

                TOP:
                    if (!checked)
                        count <= count + 1'b1;
                    else begin
                        state <= FINISHED;
                        done  <= 1'b1;
                        // written as a branch so that an unknown verdict in
                        // simulation cannot make miss unknown
                        if (settled)
                            miss <= 1'b0;
                        else
                            miss <= 1'b1;
                    end

                default:
                    done <= 1'b1;
            endcase
        end
    end

endmodule
