// Self-checking testbench of the power-down sequencer, for Icarus

`timescale 1ns/1ps

module sequencer_tb;

    localparam realtime PERIOD = 25.0;
    localparam realtime SETTLE = 1.0;
    localparam realtime SLIP_WINDOW = 0.3;
    localparam int FOLLOWED_EDGES = 12;
    localparam int END_EDGE = 6;

    logic clk = 1'b0;
    logic pd;
    logic run, prech, ready;

    int failures = 0;
    int rises = 0;
    realtime last_rise = -1.0;
    bit reset_armed = 0;
    string reset_case;
    logic [5:0] forced;

    // observed points of one release: rising edges since it, edge kind, outputs
    int         point_rises[$];
    bit         point_falling[$];
    logic [2:0] point_outputs[$];

    sequencer dut (
        .clk   (clk),
        .pd    (pd),
        .run   (run),
        .prech (prech),
        .ready (ready)
    );

`ifdef DRIVE_DELAYED_NETS
    // Icarus 12 and older leave the delayed nets of the kit's timing checks
    // undriven, so the clock gate would put out X. We drive them as copies of
    // the cell's own inputs, which is what Icarus 13 does by itself.
    initial begin
        force dut.clock_gate.delayed_CLK = dut.clock_gate.CLK;
        force dut.clock_gate.delayed_GATE = dut.clock_gate.GATE;
    end
`endif

    always #(PERIOD / 2) clk = ~clk;

    always @(posedge clk) begin
        rises++;
        last_rise = $realtime;
    end

    task automatic fail(input string name, input string message);
        failures++;
        $display("FAIL %s: %s", name, message);
    endtask

    function automatic string show(input logic [2:0] outputs);
        return $sformatf("run %b, prech %b, ready %b", outputs[2], outputs[1], outputs[0]);
    endfunction

    function automatic string where(input int edge_count, input bit falling);
        if (edge_count == 0 && !falling)
            return "after the release";
        else if (edge_count == 0)
            return "after the falling edge before rising edge 1";
        else if (falling)
            return $sformatf("after the falling edge that follows rising edge %0d", edge_count);
        else
            return $sformatf("after rising edge %0d", edge_count);
    endfunction

    // reference schedule, counted in rising edges after the release
    function automatic logic [2:0] schedule(input int counted);
        return {counted >= 2, counted < 4, counted >= 6};
    endfunction

    // mismatches of the recorded points against the schedule counted from a
    // given edge
    function automatic int mismatches(input int slip);
        int count = 0;
        for (int i = 0; i < point_rises.size(); i++)
            if (point_outputs[i] !== schedule(point_rises[i] - slip))
                count++;
        return count;
    endfunction

    // A release this close before a rising edge may lose that edge at the
    // root clock, and the schedule then counts from the next edge. Only that
    // one-edge slip is accepted, and only there.
    function automatic int judge(input string name, input bit slip_allowed, input bit quiet);
        int slip = 0;
        int found;
        string counted = "";
        if (slip_allowed && mismatches(1) < mismatches(0)) begin
            slip = 1;
            counted = " (counted from the second edge)";
        end
        found = mismatches(slip);
        if (!quiet)
            for (int i = 0; i < point_rises.size(); i++)
                if (point_outputs[i] !== schedule(point_rises[i] - slip)) begin
                    failures++;
                    $display("FAIL %s: %s %s, expected %s%s", name, show(point_outputs[i]),
                             where(point_rises[i], point_falling[i]), show(schedule(point_rises[i] - slip)),
                             counted);
                end
        if (!quiet && found == 0)
            $display("case %s: pass%s", name, counted);
        return found;
    endfunction

    // record every clk edge after a release against the schedule
    task automatic follow(input string name);
        int first;
        realtime to_edge;
        point_rises.delete();
        point_falling.delete();
        point_outputs.delete();

        if (last_rise == $realtime) begin
            first = rises - 1;
            to_edge = 0.0;
        end else begin
            first = rises;
            to_edge = last_rise + PERIOD - $realtime;
        end

        #0.01;
        point_rises.push_back(rises - first);
        point_falling.push_back(0);
        point_outputs.push_back({run, prech, ready});

        while (rises - first < FOLLOWED_EDGES || clk) begin
            @(clk);
            #SETTLE;
            point_rises.push_back(rises - first);
            point_falling.push_back(!clk);
            point_outputs.push_back({run, prech, ready});
        end

        void'(judge(name, to_edge <= SLIP_WINDOW, 0));
    endtask

    // pd high: every output low and known at once, and quiet while it is held
    task automatic assert_pd(input string name);
        pd = 1'b1;
        #0.01;
        if ({run, prech, ready} !== 3'b000)
            fail(name, $sformatf("%s just after pd rose, expected all low", show({run, prech, ready})));
        reset_case = name;
        reset_armed = 1;
    endtask

    task automatic hold_pd(input string name, input int periods);
        repeat (2 * periods) begin
            @(clk);
            #SETTLE;
            if ({run, prech, ready} !== 3'b000)
                fail(name, $sformatf("%s with pd high, expected all low", show({run, prech, ready})));
        end
        $display("case %s: done", name);
    endtask

    task automatic release_pd;
        reset_armed = 0;
        pd = 1'b0;
    endtask

    always @(run or prech or ready)
        if (reset_armed)
            fail(reset_case, $sformatf("an output moved with pd high (%s)", show({run, prech, ready})));

    task automatic release_at(input string name, input realtime after_rise);
        @(posedge clk);
        if (after_rise > 0.0)
            #(after_rise);
        release_pd();
        follow(name);
    endtask

    task automatic assert_at(input string name, input realtime after_rise);
        @(posedge clk);
        if (after_rise > 0.0)
            #(after_rise);
        assert_pd(name);
        hold_pd(name, 2);
    endtask

    // start state forced with pd low, then released to the clock
    task automatic start_state(input logic [5:0] state);
        string name;
        int first;
        bit order_failed = 0;
        bit end_failed = 0;
        name = $sformatf("start state %b", state);

        @(negedge clk);
        #SETTLE;
        forced = state;
        force dut.sync = forced[1:0];
        force dut.stage = forced[5:2];
        #0.01;
        release dut.sync;
        release dut.stage;
        first = rises;

        #0.01;
        while (!end_failed && (rises - first <= END_EDGE + 1 || clk)) begin
            if ((^{run, prech, ready}) === 1'bx)
                fail(name, $sformatf("%s %s", show({run, prech, ready}), where(rises - first, !clk)));
            else if (ready && !run && !order_failed) begin
                order_failed = 1;
                fail(name, $sformatf("ready rose before run %s", where(rises - first, !clk)));
            end
            if (rises - first >= END_EDGE && {dut.sync, dut.stage, run, prech, ready} !== 9'b11_1111_101) begin
                end_failed = 1;
                fail(name, $sformatf("sync %b, stage %b, %s %s, expected the end state", dut.sync, dut.stage,
                                     show({run, prech, ready}), where(rises - first, !clk)));
            end else begin
                @(clk);
                #SETTLE;
            end
        end
    endtask

    // the judge must take the schedule, or the one-edge slip where it is
    // allowed, and nothing else
    task automatic check_judge;
        for (int slip = -1; slip <= 2; slip++)
            for (int allowed = 0; allowed <= 1; allowed++) begin
                point_rises.delete();
                point_falling.delete();
                point_outputs.delete();
                for (int edge_count = 0; edge_count <= FOLLOWED_EDGES; edge_count++) begin
                    point_rises.push_back(edge_count);
                    point_falling.push_back(0);
                    point_outputs.push_back(schedule(edge_count - slip));
                end
                if ((judge("judge", allowed, 1) == 0) != (slip == 0 || (slip == 1 && allowed)))
                    fail("judge", $sformatf("a schedule slipped by %0d edges was judged wrongly (slip %s)", slip,
                                            allowed ? "allowed" : "not allowed"));
            end
    endtask

    initial begin
        string vcd;
        if ($value$plusargs("vcd=%s", vcd)) begin
            $dumpfile(vcd);
            $dumpvars(0, sequencer_tb);
        end

        check_judge();

        // Power-up with every flop unknown. pd goes from X to high after time
        // zero, because the asynchronous reset only acts on an edge.
        #1.0;
        assert_pd("power-up");
        hold_pd("power-up", 3);

        release_at("release in clk high", 5.0);
        assert_at("pd asserted in clk high", 5.0);
        release_at("release in clk low", 17.5);
        assert_at("pd asserted in clk low", 17.5);
        release_at("release 0.1 ns before a rising edge", PERIOD - 0.1);
        assert_at("pd asserted 0.1 ns before a rising edge", PERIOD - 0.1);
        release_at("release on a rising edge", 0.0);
        assert_at("pd asserted on a rising edge", 0.0);
        release_at("release in clk low once more", 17.5);

        // pd pulses shorter than a period, once running and within the count
        @(negedge clk);
        #1.0;
        assert_pd("10 ns pd pulse in clk low");
        #10.0;
        release_pd();
        follow("release after a 10 ns pd pulse");
        repeat (3) @(posedge clk);
        #24.0;
        assert_pd("2 ns pd pulse over a rising edge");
        #2.0;
        release_pd();
        follow("release after a 2 ns pd pulse");
        assert_at("pd asserted ahead of a pulse within the count", 5.0);
        @(posedge clk);
        #5.0;
        release_pd();
        repeat (3) @(posedge clk);
        #5.0;
        assert_pd("5 ns pd pulse after edge 3");
        #5.0;
        release_pd();
        follow("release after a 5 ns pd pulse after edge 3");

        for (int state = 0; state < 64; state++)
            start_state(state[5:0]);
        $display("case start states: done");

        // unknown flops with pd low, then pd
        @(negedge clk);
        #SETTLE;
        force dut.sync = 2'bxx;
        force dut.stage = 4'bxxxx;
        #0.01;
        release dut.sync;
        release dut.stage;
        #5.0;
        assert_pd("pd asserted over unknown flops");
        hold_pd("pd asserted over unknown flops", 2);

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #100000;
        fail("watchdog", "the testbench did not finish within 100 us");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
