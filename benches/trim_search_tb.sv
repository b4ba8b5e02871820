// Self-checking testbench of the trim search, for Icarus

`timescale 1ns/1ps

module trim_search_tb;

    parameter int CHECK_PERIODS = 4;

    localparam realtime PERIOD = 25.0;
    localparam realtime SETTLE = 1.0;
    localparam logic [2:0] RESET_CODE = 3'd3;
    localparam int START_DELAY = 3;
    localparam int HELD_EDGES = 2 * CHECK_PERIODS + 2;

    // From any state with start high, at most five trials and the edge that
    // sets done: one trial on whatever code is held, three of a bisection over
    // at most eight codes, and the top code.
    localparam int STATE_EDGES = 5 * CHECK_PERIODS + 2;

    logic       clk = 1'b0;
    logic       pd;
    logic       start = 1'b0;
    logic       settled = 1'b0;
    logic [2:0] code;
    logic       done;
    logic       miss;

    int failures = 0;
    bit watching = 0;
    int edge_count;
    logic [15:0] forced;

    // the netlist is synthesised with the default CHECK_PERIODS
`ifdef NETLIST
    trim_search dut (
`else
    trim_search #(.CHECK_PERIODS(CHECK_PERIODS)) dut (
`endif
        .clk     (clk),
        .pd      (pd),
        .start   (start),
        .settled (settled),
        .code    (code),
        .done    (done),
        .miss    (miss)
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic fail(input string name, input string message);
        failures++;
        $display("FAIL %s: %s", name, message);
    endtask

    function automatic string show();
        return $sformatf("code %b, done %b, miss %b", code, done, miss);
    endfunction

    function automatic bit unknown();
        return (^{code, done, miss}) === 1'bx;
    endfunction

    // Icarus 13 gives 1 for $isunknown of a concatenation even when every bit
    // is known, so X and Z are found with a reduction XOR.
    always @(code or done or miss)
        if (watching && unknown())
            fail("outputs", $sformatf("%s at %0t ps", show(), $time));

    // reference bisection, as the simulation's search takes it, with the
    // highest code tried when none passes
    task automatic reference(input logic [7:0] passing, output logic [2:0] result, output bit result_miss,
                             output int trials, output logic [23:0] tried_codes);
        int low = 0;
        int high = 7;
        int middle;
        bit [7:0] tried = '0;
        trials = 0;
        tried_codes = '0;

        while (low < high) begin
            middle = (low + high) / 2;
            if (!tried[middle]) begin
                tried[middle] = 1'b1;
                tried_codes[3 * trials +: 3] = middle[2:0];
                trials++;
            end
            if (passing[middle])
                high = middle;
            else
                low = middle + 1;
        end
        if (!tried[low]) begin
            tried[low] = 1'b1;
            tried_codes[3 * trials +: 3] = low[2:0];
            trials++;
        end

        if (passing[low]) begin
            result = low[2:0];
            result_miss = 1'b0;
        end else begin
            for (int candidate = 0; candidate < 8; candidate++)
                if (tried[candidate])
                    result = candidate[2:0];
            result_miss = 1'b1;
        end
    endtask

    // pd high: reset outputs, known, at once and for a period
    task automatic assert_pd(input string name);
        pd = 1'b1;
        start = 1'b0;
        #0.01;
        if ({code, done, miss} !== {RESET_CODE, 2'b00})
            fail(name, $sformatf("%s just after pd rose, expected code %b, done 0, miss 0", show(), RESET_CODE));
        repeat (2) begin
            @(clk);
            #SETTLE;
            if ({code, done, miss} !== {RESET_CODE, 2'b00})
                fail(name, $sformatf("%s with pd high", show()));
        end
    endtask

    // One search from the release of pd. start rises START_DELAY edges after
    // the release, as a level or as a pulse over one rising edge. The verdict
    // for the code on the pins is right only at the edge where it is due and
    // inverted before it, so an early check reads the wrong verdict and a late
    // one moves done. With abort_edge >= 0, pd is asserted 7 ns after that
    // edge of the search instead.
    task automatic search(input string name, input logic [7:0] passing, input bit pulse, input int abort_edge,
                          input bit quiet, output bit aborted);
        logic [2:0] result;
        bit result_miss;
        int trials;
        logic [23:0] tried_codes;
        logic [2:0] expected_code;
        logic [1:0] expected_flags;
        int done_edge = -1;
        bit wrong = 0;
        int last_edge;

        reference(passing, result, result_miss, trials, tried_codes);
        last_edge = trials * CHECK_PERIODS + HELD_EDGES;
        aborted = 0;

        @(posedge clk);
        #5.0;
        pd = 1'b0;
        settled = ~passing[code];
        repeat (START_DELAY) begin
            @(posedge clk);
            #SETTLE;
            if ({code, done, miss} !== {RESET_CODE, 2'b00} && !wrong) begin
                wrong = 1;
                fail(name, $sformatf("%s before start, expected code %b, done 0, miss 0", show(), RESET_CODE));
            end
        end
        start = 1'b1;

        for (edge_count = 0; edge_count <= last_edge; edge_count++) begin
            @(posedge clk);
            #SETTLE;
            if (pulse && edge_count == 0)
                start = 1'b0;

            if (edge_count < trials * CHECK_PERIODS) begin
                expected_code = tried_codes[3 * (edge_count / CHECK_PERIODS) +: 3];
                expected_flags = 2'b00;
            end else begin
                expected_code = result;
                expected_flags = {1'b1, result_miss};
            end
            if (done === 1'b1 && done_edge < 0)
                done_edge = edge_count;
            if ({code, done, miss} !== {expected_code, expected_flags} && !wrong) begin
                wrong = 1;
                fail(name, $sformatf("%s at edge %0d after start, expected code %b, done %b, miss %b", show(),
                                     edge_count, expected_code, expected_flags[1], expected_flags[0]));
            end

            if (edge_count == abort_edge) begin
                #(7.0 - SETTLE);
                assert_pd({name, ", pd pulse"});
                aborted = 1;
                return;
            end

            // verdicts, then noise on settled and start once done
            if (edge_count < trials * CHECK_PERIODS)
                settled = ((edge_count + 1) % CHECK_PERIODS == 0) ? passing[code] : ~passing[code];
            else begin
                settled = $urandom;
                if (!pulse)
                    start = $urandom;
            end
        end

        if (done_edge != trials * CHECK_PERIODS)
            fail(name, $sformatf("done rose at edge %0d after start, expected %0d trials of %0d periods (edge %0d)",
                                 done_edge, trials, CHECK_PERIODS, trials * CHECK_PERIODS));
        else if (!wrong && !quiet && result_miss)
            $display("case %s: pass, code %0d with miss after %0d trials", name, result, trials);
        else if (!wrong && !quiet)
            $display("case %s: pass, code %0d after %0d trials", name, result, trials);
    endtask

    task automatic search_case(input string name, input logic [7:0] passing, input bit pulse,
                               input int abort_edge, input bit quiet);
        bit aborted;
        @(posedge clk);
        #SETTLE;
        assert_pd(name);
        search(name, passing, pulse, abort_edge, quiet, aborted);
        if (aborted)
            search({name, ", after the pd pulse"}, passing, pulse, -1, quiet, aborted);
    endtask

    function automatic logic [7:0] threshold(input int lowest);
        for (int candidate = 0; candidate < 8; candidate++)
            threshold[candidate] = candidate >= lowest;
    endfunction

`ifndef NETLIST
    task automatic release_registers;
        release dut.state;
        release dut.low;
        release dut.high;
        release dut.count;
        release dut.code;
        release dut.done;
        release dut.miss;
    endtask

    // Every value of the search's own registers, forced with pd low and
    // start high, must reach done and then hold it with a known code.
    task automatic every_state;
        localparam int COUNT_BITS = $clog2(CHECK_PERIODS + 1);
        localparam int STATES = 1 << (2 + 3 + 3 + COUNT_BITS);
        logic [7:0] passing;
        logic [4:0] held;
        int done_edge;
        string name;

        for (int state = 0; state < STATES; state++) begin
            forced = state;
            passing = 8'(state * 37);
            name = $sformatf("state %b, low %0d, high %0d, count %0d, passing %b", forced[7 + COUNT_BITS -: 2],
                             forced[5 + COUNT_BITS -: 3], forced[2 + COUNT_BITS -: 3], forced[COUNT_BITS - 1:0],
                             passing);

            @(negedge clk);
            start = 1'b1;
            force dut.state = forced[7 + COUNT_BITS -: 2];
            force dut.low = forced[5 + COUNT_BITS -: 3];
            force dut.high = forced[2 + COUNT_BITS -: 3];
            force dut.count = forced[COUNT_BITS - 1:0];
            force dut.code = forced[2:0] ^ forced[5:3];
            force dut.done = 1'b0;
            force dut.miss = 1'b0;
            #0.01;
            release_registers();
            settled = passing[code];

            done_edge = -1;
            for (int edges = 1; edges <= STATE_EDGES && done_edge < 0; edges++) begin
                @(posedge clk);
                #SETTLE;
                settled = passing[code];
                if (done === 1'b1)
                    done_edge = edges;
            end
            if (done_edge < 0) begin
                fail(name, $sformatf("%s after %0d edges, expected done", show(), STATE_EDGES));
                continue;
            end

            held = {code, done, miss};
            repeat (2) begin
                @(posedge clk);
                #SETTLE;
                settled = $urandom;
                if ({code, done, miss} !== held)
                    fail(name, $sformatf("%s after done, expected code %b, done 1, miss %b held", show(), held[4:2],
                                         held[0]));
            end
        end
        $display("case every register state: done, %0d states", STATES);
    endtask
`endif

    initial begin
        string vcd;
        if ($value$plusargs("vcd=%s", vcd)) begin
            $dumpfile(vcd);
            $dumpvars(0, trim_search_tb);
        end

        // power-up with every flop unknown, then pd from unknown to high
        #1.0;
        assert_pd("power-up");
        $display("case power-up: done");
        watching = 1;

        // the reference itself, on the ss_hot shape and on the fallback
        begin
            logic [2:0] result;
            bit result_miss;
            int trials;
            logic [23:0] tried_codes;
            reference(8'b0111_1000, result, result_miss, trials, tried_codes);
            if (result != 3 || result_miss || trials != 3 || tried_codes[8:0] != {3'd2, 3'd1, 3'd3})
                fail("reference", "codes 3 to 6 passing should give code 3 after trials 3, 1, 2");
            reference(8'b0000_0000, result, result_miss, trials, tried_codes);
            if (result != 7 || !result_miss || trials != 4 || tried_codes[11:0] != {3'd7, 3'd6, 3'd5, 3'd3})
                fail("reference", "no code passing should give code 7 with miss after trials 3, 5, 6, 7");
        end

        // thresholds, as a level and as a pulse; 8 means that no code passes
        for (int lowest = 0; lowest <= 8; lowest++) begin
            search_case($sformatf("codes from %0d pass", lowest), threshold(lowest), 0, -1, 0);
            search_case($sformatf("codes from %0d pass, start pulse", lowest), threshold(lowest), 1, -1, 0);
        end

        // ss_hot shape, where the top code runs out of headroom
        search_case("codes 3 to 6 pass", 8'b0111_1000, 0, -1, 0);
        search_case("codes 5 and 6 pass", 8'b0110_0000, 0, -1, 0);
        search_case("only code 7 passes", 8'b1000_0000, 0, -1, 0);

        // every pattern of verdicts over the eight codes
        for (int pattern = 0; pattern < 256; pattern++)
            search_case($sformatf("pattern %b", pattern[7:0]), pattern[7:0], pattern[0], -1, 1);
        $display("case every pattern of verdicts: done, 256 searches");

        // pd pulse at each edge of a search, which must then start over
        for (int abort_edge = 0; abort_edge < 4 * CHECK_PERIODS; abort_edge++) begin
            search_case($sformatf("codes 3 to 6 pass, pd at edge %0d", abort_edge), 8'b0111_1000, 0, abort_edge, 1);
            search_case($sformatf("no code passes, pd at edge %0d", abort_edge), 8'b0000_0000, 0, abort_edge, 1);
        end
        $display("case pd pulse at every edge of a search: done, %0d restarts", 8 * CHECK_PERIODS);

        // unknown verdict and start during a search, then pd
        watching = 0;
        @(posedge clk);
        #SETTLE;
        assert_pd("unknown inputs");
        @(posedge clk);
        #5.0;
        pd = 1'b0;
        start = 1'b1;
        settled = 1'bx;
        repeat (2 * CHECK_PERIODS) @(posedge clk);
        start = 1'bx;
        repeat (2 * CHECK_PERIODS) @(posedge clk);
        #7.0;
        start = 1'b0;
        settled = 1'b0;
        assert_pd("pd asserted after unknown inputs");
        $display("case unknown inputs, then pd: done");

`ifndef NETLIST
        // every flop unknown with pd low, then pd
        @(posedge clk);
        #5.0;
        pd = 1'b0;
        @(negedge clk);
        force dut.state = 2'bxx;
        force dut.low = 3'bxxx;
        force dut.high = 3'bxxx;
        force dut.count = 'x;
        force dut.code = 3'bxxx;
        force dut.done = 1'bx;
        force dut.miss = 1'bx;
        #0.01;
        release_registers();
        #5.0;
        assert_pd("pd asserted over unknown flops");
        $display("case unknown flops, then pd: done");
        watching = 1;

        @(posedge clk);
        #5.0;
        pd = 1'b0;
        every_state();
`endif

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #50_000_000;
        fail("watchdog", "the testbench did not finish within 50 ms");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
