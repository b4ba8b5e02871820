// Power-down sequencer of track_hold.
//
// pd resets every flop at once and holds the root clock high, so nothing
// toggles in power-down. After pd falls a two-flop synchroniser on the root
// clock raises run at edge 2, absorbing a first edge that may be short. prech
// rises with the release itself. run opens the kit clock gate for the count,
// which drops prech at edge 4 and raises ready at edge 6, and then saturates.

module sequencer (
    input  logic clk,
    input  logic pd,
    output logic run,
    output logic prech,
    output logic ready
);

    // reset net keeps its name in the netlist
    (* keep *) logic enable;

    logic       root_clk;
    logic       count_clk;
    logic [1:0] sync;
    logic [3:0] stage;

    assign enable = ~pd;

    // The clock path is made of instantiated kit cells so that synthesis
    // keeps it as written. The root clock rests high, not low, in power-down:
    // releasing pd can then only make a falling edge on it, and the clock
    // gate behind it keeps its latch closed.
    sg13g2_or2_1 clock_stop (
        .X (root_clk),
        .A (clk),
        .B (pd)
    );

    // The gate's enable is run, which changes just after a rising edge while
    // the latch is opaque, so the first counted edge is always a whole one.
    sg13g2_lgcp_1 clock_gate (
        .GCLK (count_clk),
        .CLK  (root_clk),
        .GATE (run)
    );

    // reset synchroniser
    always_ff @(posedge root_clk or negedge enable) begin
        if (!enable)
            sync <= '0;
        else
            sync <= {sync[0], 1'b1};
    end

    // unary count, edges 3 to 6
    always_ff @(posedge count_clk or negedge enable) begin
        if (!enable)
            stage <= '0;
        else
            stage <= {stage[2:0], sync[1]};
    end

    // The CMFB capacitors are precharged from the release on, while the
    // bias comes up and before clockgen runs. ready is qualified with run,
    // so that a state left by a supply ramp with pd low can never raise it
    // ahead of run.
    assign run   = sync[1];
    assign prech = enable & ~stage[1];
    assign ready = sync[1] & stage[3];

endmodule
