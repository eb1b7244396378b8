// ----------------------------------------------------------------------
// trim_search_model_tb.sv -- trim_search against the filter model's flag tables
// ----------------------------------------------------------------------
`timescale 1ns/1ps

module trim_search_model_tb;

    parameter int CASES = 1;

    localparam realtime PERIOD     = 4000.0;
    localparam int      HOLD       = 5;
    localparam int      EDGE_LIMIT = 400;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       load = 1'b0;
    logic [6:0] code_in = 7'd0;
    logic [6:0] code;
    logic       busy;
    logic       done;
    logic       flag;

    // flag tables from flags.mem (bit c is the flag at code c), codes from best.mem
    logic [127:0] flag_table [CASES];
    logic [6:0]   best_table [CASES];
    int           index = 0;
    logic [6:0]   best;

    assign flag = flag_table[index][code];
    assign best = best_table[index];

    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;

    trim_search dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------
    // checks
    // ------------------------------------------------------------------
    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %0t ns case %0d: %s (code %0d busy %b done %b)",
                     $time, index, what, code, busy, done);
        end
    endtask

    task automatic check_idle(input logic [6:0] expected, input logic expected_done, input string what);
        check(!busy && done === expected_done && code === expected, what);
    endtask

    // load a code while idle, then drop load and change code_in
    task automatic load_idle(input logic [6:0] loaded, input logic expected_done, input string what);
        @(negedge clk) begin
            load = 1'b1;
            code_in = loaded;
        end
        step();
        check_idle(loaded, expected_done, what);
        @(negedge clk) begin
            load = 1'b0;
            code_in = ~loaded;
        end
        step();
        check_idle(loaded, expected_done, {what, ", code held after load drops"});
    endtask

    // Each signal is tested on its own with a reduction XOR, because Icarus 13
    // gives $isunknown of a concatenation as 1 even when every bit is known.
    function automatic bit unknown(input logic [6:0] value);
        return (^value) === 1'bx;
    endfunction

    task automatic sample_outputs(input string when);
        if (unknown(code)) report_unknown("code", when);
        if (unknown(busy)) report_unknown("busy", when);
        if (unknown(done)) report_unknown("done", when);
    endtask

    task automatic report_unknown(input string name, input string when);
        unknown_outputs++;
        $display("UNKNOWN %0t ns case %0d: %s at %s (code %b busy %b done %b)",
                 $time, index, name, when, code, busy, done);
    endtask

    // ------------------------------------------------------------------
    // reset test
    // ------------------------------------------------------------------
    bit reset_seen = 1'b0;

    always @(negedge rst_n) begin
        reset_seen = 1'b1;
        #1 sample_outputs("reset asserted");
    end

    always @(posedge rst_n) begin
        if (reset_seen) #1 sample_outputs("reset released");
    end

    always @(clk) begin
        if (reset_seen) sample_outputs(clk ? "rising clock edge" : "falling clock edge");
    end

    // watchdog on the cycle count, for a search that never ends
    int edges = 0;
    always @(posedge clk) begin
        edges++;
        if (edges > EDGE_LIMIT * CASES)
            $fatal(1, "trim_search_model_tb: no finish after %0d cycles", edges);
    end

    // ------------------------------------------------------------------
    // tester steps
    // ------------------------------------------------------------------
    task automatic step();
        @(posedge clk) #1;
    endtask

    task automatic raise_start();
        @(negedge clk) start = 1'b1;
    endtask

    task automatic drop_start();
        @(negedge clk) start = 1'b0;
    endtask

    // a code that is neither the best code nor the reset code
    function automatic logic [6:0] away_from_best();
        logic [6:0] value = best ^ 7'h55;
        return value == 7'd0 ? 7'h2a : value;
    endfunction

    // Start must be high at the next rising edge. The code is followed
    // decision by decision against the table, and done must rise with the
    // seventh decision and not before.
    task automatic follow_search(input string what);
        logic [6:0] expected = 7'b100_0000;

        step();
        check(busy && done === 1'b0 && code === expected, {what, ": search begins at code 64"});

        for (int decision = 1; decision <= 7; decision++) begin
            int trial_bit = 7 - decision;
            if (!flag_table[index][expected]) expected[trial_bit] = 1'b0;
            if (trial_bit > 0) expected[trial_bit - 1] = 1'b1;
            step();
            check(code === expected, $sformatf("%s: code %0d after decision %0d, table gives %0d",
                                               what, code, decision, expected));
            if (decision < 7)
                check(busy && done === 1'b0, $sformatf("%s: busy after decision %0d", what, decision));
            else
                check(!busy && done === 1'b1, $sformatf("%s: done after decision 7", what));
        end

        check(code === best, $sformatf("%s: ends on code %0d, best %0d", what, code, best));
    endtask

    task automatic apply_reset();
        @(negedge clk) #(PERIOD / 8) rst_n = 1'b0;
        #1 check(code === 7'd0 && busy === 1'b0 && done === 1'b0, "reset state");
        repeat (2) step();
        check(code === 7'd0 && busy === 1'b0 && done === 1'b0, "reset holds");
        @(negedge clk) rst_n = 1'b1;
    endtask

    // ------------------------------------------------------------------
    // sequence of one case
    // ------------------------------------------------------------------
    task automatic run_case();
        logic [6:0] loaded = away_from_best();

        apply_reset();

        // load while idle after reset leaves done low
        load_idle(loaded, 1'b0, "load after reset");

        // start raised once and held high past done
        raise_start();
        follow_search("start held");
        $display("case %0d ended on code %0d", index, code);
        repeat (HOLD) step();
        check_idle(best, 1'b1, "code and done held with start high");
        drop_start();
        repeat (2) step();
        check_idle(best, 1'b1, "code and done held after start drops");

        // start pulsed during the search
        raise_start();
        fork
            follow_search("start pulsed during the search");
            begin
                @(negedge clk) start = 1'b0;
                repeat (2) @(negedge clk);
                start = 1'b1;
                @(negedge clk) start = 1'b0;
            end
        join
        repeat (3) step();
        check_idle(best, 1'b1, "no search after the pulse");

        // start raised before the last decision and held past done
        raise_start();
        fork
            follow_search("start raised before the last decision");
            begin
                @(negedge clk) start = 1'b0;
                repeat (6) @(negedge clk);
                start = 1'b1;
            end
        join
        repeat (3) step();
        check_idle(best, 1'b1, "no search from a start that rose during the search");
        drop_start();

        // load during the search is ignored
        raise_start();
        fork
            follow_search("load during the search");
            begin
                @(negedge clk) start = 1'b0;
                repeat (2) @(negedge clk);
                load = 1'b1;
                code_in = loaded;
                repeat (3) @(negedge clk);
                load = 1'b0;
            end
        join
        check_idle(best, 1'b1, "load during the search ignored");

        // load while idle after done leaves done high
        load_idle(loaded, 1'b1, "load after done");

        // a new start clears done, and the loaded code does not matter
        raise_start();
        follow_search("search from a loaded code");
        drop_start();

        // reset in the middle of a search, start held high through it
        raise_start();
        repeat (3) step();
        check(busy, "search under way before reset");
        #(PERIOD / 8) rst_n = 1'b0;
        #1 check(code === 7'd0 && busy === 1'b0 && done === 1'b0, "reset in the middle of a search");
        repeat (2) step();
        check(code === 7'd0 && busy === 1'b0 && done === 1'b0, "reset holds");
        @(negedge clk) rst_n = 1'b1;
        repeat (3) step();
        check_idle(7'd0, 1'b0, "start held through reset is not a request");
        drop_start();
        raise_start();
        follow_search("search after reset");
        drop_start();

        // start raised during reset and held after it
        @(negedge clk) #(PERIOD / 8) rst_n = 1'b0;
        @(negedge clk) start = 1'b1;
        @(negedge clk) rst_n = 1'b1;
        repeat (3) step();
        check_idle(7'd0, 1'b0, "start raised during reset and held is not a request");
        drop_start();
        raise_start();
        follow_search("search after start raised during reset");
        drop_start();
        repeat (2) step();
    endtask

    // ------------------------------------------------------------------
    // sequence
    // ------------------------------------------------------------------
    initial begin
        $timeformat(-9, 0, "", 0);

        // the unknown check must see x and z
        if (!unknown(7'b000_x000) || !unknown(7'b000_000z) || unknown(7'b101_0011))
            $fatal(1, "trim_search_model_tb: the unknown check does not work");

        $readmemb("flags.mem", flag_table);
        $readmemh("best.mem", best_table);
        for (int k = 0; k < CASES; k++) begin
            if ((^flag_table[k]) === 1'bx || unknown(best_table[k]))
                $fatal(1, "trim_search_model_tb: case %0d missing from flags.mem or best.mem", k);
        end

        for (int k = 0; k < CASES; k++) begin
            index = k;
            run_case();
        end

        $display("count checks %0d", checks);
        $display("count failures %0d", failures);
        $display("count unknown_outputs %0d", unknown_outputs);
        $display("trim_search_model_tb finished");
        $finish;
    end

endmodule
