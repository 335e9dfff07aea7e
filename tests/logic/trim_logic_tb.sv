`timescale 1ns / 1ps

module trim_logic_tb;

    parameter int WAIT_CYCLES = 8;
    parameter int OFF_CYCLES = 3;

    localparam int SEARCH_CYCLES = 6 * (WAIT_CYCLES + 2);
    localparam int WATCHDOG_CYCLES = 4 * SEARCH_CYCLES;
    localparam int NEVER = 100000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       sel = 1'b0;
    logic       cmp = 1'b0;
    logic       en = 1'b1;
    logic [4:0] code_in = 5'd0;
    logic       load = 1'b0;
    logic [4:0] code;
    logic       done;
    logic       pass;
    logic       run;

    int passed = 0;
    int failed = 0;

    // amplitude in mV against code, and the threshold, for each core
    int amplitude[2][32];
    int threshold[2];

    trim_logic #(.WAIT_CYCLES(WAIT_CYCLES), .OFF_CYCLES(OFF_CYCLES)) dut (.*);

    always #5 clk = ~clk;

    // behavioural comparator
    // It evaluates on the rising edge and answers wrongly until the code lines
    // have been steady for WAIT_CYCLES periods, so that a short wait is caught.
    // A core that has not run for the periods left after the off time has no
    // amplitude yet.
    logic [4:0] code_seen = 5'd0;
    int         code_age = 0;
    int         run_age = 0;
    int         off_periods = 0;

    always @(posedge clk) begin
        logic above;
        if (code !== code_seen) code_age = 0;
        else if (code_age < NEVER) code_age++;
        code_seen = code;
        if (run !== 1'b1) begin
            run_age = 0;
            off_periods++;
        end else if (run_age < NEVER) begin
            run_age++;
        end
        above = amplitude[sel][code] > threshold[sel] && run_age >= WAIT_CYCLES - OFF_CYCLES;
        cmp <= #0.2 code_age >= WAIT_CYCLES - 1 ? above : !above;
    end

    // checks
    task automatic check(input string what, input logic [31:0] got, input logic [31:0] expected);
        if (got === expected) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: %0d, expected %0d", what, got, expected);
        end
    endtask

    task automatic check_outputs(input string what, input logic core, input int expected_code,
                                 input logic expected_done, input logic expected_pass);
        @(negedge clk) sel = core;
        #1;
        // Icarus 13 gives $isunknown true for a concatenation of known
        // variables, so a reduction XOR looks for x and z instead.
        if (^{code, done, pass} === 1'bx) begin
            failed++;
            $display("FAIL %s: unknown output code %b done %b pass %b", what, code, done, pass);
        end else begin
            check({what, " code"}, code, expected_code);
            check({what, " done"}, done, expected_done);
            check({what, " pass"}, pass, expected_pass);
        end
    endtask

    function automatic int lowest_clearing(input int core);
        for (int trial = 1; trial < 32; trial++)
            if (amplitude[core][trial] > threshold[core]) return trial;
        return 31;
    endfunction

    function automatic int held_code(input int core);
        int lowest;
        lowest = lowest_clearing(core);
        return lowest >= 30 ? 31 : lowest + 1;
    endfunction

    function automatic logic clears(input int core, input int trial);
        return amplitude[core][trial] > threshold[core];
    endfunction

    // stimulus
    task automatic apply_reset();
        @(negedge clk) rst_n = 1'b0;
        start = 1'b0;
        load = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
    endtask

    task automatic search(input string what, input logic core);
        int cycles;
        @(negedge clk) sel = core;
        start = 1'b1;
        @(negedge clk) start = 1'b0;
        cycles = 0;
        while (done !== 1'b1 && cycles < WATCHDOG_CYCLES) begin
            @(negedge clk);
            cycles++;
        end
        check({what, " search cycles"}, cycles, SEARCH_CYCLES);
    endtask

    task automatic search_and_check(input string what, input logic core);
        int expected;
        search(what, core);
        expected = held_code(core);
        // a part whose lowest clearing code is 31 has no code of margin and fails
        check_outputs(what, core, expected, 1'b1, clears(core, expected) && lowest_clearing(core) < 31);
    endtask

    task automatic set_threshold_between(input int core, input int trial);
        threshold[core] = (amplitude[core][trial - 1] + amplitude[core][trial]) / 2;
    endtask

    initial begin
        string name;
        for (int trial = 0; trial < 32; trial++) begin
            amplitude[0][trial] = trial == 0 ? 0 : 90 + 17 * trial;
            amplitude[1][trial] = trial == 0 ? 0 : 40 + 11 * trial + trial * trial / 3;
        end

        // reset before the first clock edge
        // rst_n leaves x at time zero, so that the asynchronous reset sees a falling edge.
        rst_n = 1'b0;
        for (int core = 0; core < 2; core++) begin
            sel = core;
            #1;
            if (^{code, done, pass} === 1'bx) begin
                failed++;
                $display("FAIL reset at start: unknown output for core %0d", core);
            end else begin
                passed++;
            end
        end
        apply_reset();
        check_outputs("after reset low", 1'b0, 16, 1'b0, 1'b0);
        check_outputs("after reset high", 1'b1, 16, 1'b0, 1'b0);

        // run follows en while idle
        @(negedge clk) en = 1'b0;
        #1 check("idle, en low, run", run, 0);
        @(negedge clk) en = 1'b1;
        #1 check("idle, en high, run", run, 1);

        // every trial starts the core from off, and each of the five search
        // trials turns it off for the period after its comparison is sampled
        set_threshold_between(0, 11);
        off_periods = 0;
        search_and_check("off periods", 1'b0);
        check("off periods in one search", off_periods, 6 * OFF_CYCLES + 5);
        // the core runs on at the held code after the confirmation
        #1 check("after the confirmation, run", run, 1);

        // en low through a search leaves the core off, so nothing clears
        set_threshold_between(0, 7);
        @(negedge clk) en = 1'b0;
        search("en low", 1'b0);
        check_outputs("en low", 1'b0, 31, 1'b1, 1'b0);
        @(negedge clk) en = 1'b1;

        // every threshold position on both cores
        for (int core = 0; core < 2; core++) begin
            for (int trial = 1; trial < 32; trial++) begin
                set_threshold_between(core, trial);
                $sformat(name, "core %0d clears at %0d", core, trial);
                search_and_check(name, core);
            end
            threshold[core] = amplitude[core][31] + 5;
            $sformat(name, "core %0d never clears", core);
            search_and_check(name, core);
        end

        // low fails and high passes, trimmed low first
        apply_reset();
        threshold[0] = NEVER;
        set_threshold_between(1, 9);
        search("low then high, low", 1'b0);
        search("low then high, high", 1'b1);
        check_outputs("low then high, low", 1'b0, 31, 1'b1, 1'b0);
        check_outputs("low then high, high", 1'b1, 10, 1'b1, 1'b1);
        check_outputs("low then high, low again", 1'b0, 31, 1'b1, 1'b0);

        // high fails and low passes, trimmed high first
        apply_reset();
        set_threshold_between(0, 22);
        threshold[1] = NEVER;
        search("high then low, high", 1'b1);
        check_outputs("high then low, high alone", 1'b1, 31, 1'b1, 1'b0);
        check_outputs("high then low, low untouched", 1'b0, 16, 1'b0, 1'b0);
        search("high then low, low", 1'b0);
        check_outputs("high then low, low", 1'b0, 23, 1'b1, 1'b1);
        check_outputs("high then low, high", 1'b1, 31, 1'b1, 1'b0);

        // tester load clears done and pass of the selected core only
        @(negedge clk) sel = 1'b0;
        code_in = 5'd5;
        load = 1'b1;
        @(negedge clk) load = 1'b0;
        check_outputs("load low", 1'b0, 5, 1'b0, 1'b0);
        check_outputs("load low, high kept", 1'b1, 31, 1'b1, 1'b0);
        @(negedge clk) sel = 1'b1;
        code_in = 5'd27;
        load = 1'b1;
        @(negedge clk) load = 1'b0;
        check_outputs("load high", 1'b1, 27, 1'b0, 1'b0);
        check_outputs("load high, low kept", 1'b0, 5, 1'b0, 1'b0);

        // start wins over a simultaneous load
        set_threshold_between(1, 14);
        @(negedge clk) sel = 1'b1;
        code_in = 5'd3;
        load = 1'b1;
        start = 1'b1;
        @(negedge clk) load = 1'b0;
        start = 1'b0;
        repeat (SEARCH_CYCLES) @(negedge clk);
        check_outputs("start with load", 1'b1, 15, 1'b1, 1'b1);

        // load and start are ignored during a search
        set_threshold_between(1, 19);
        @(negedge clk) sel = 1'b1;
        start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (SEARCH_CYCLES / 2) @(negedge clk);
        code_in = 5'd1;
        load = 1'b1;
        start = 1'b1;
        @(negedge clk) load = 1'b0;
        start = 1'b0;
        repeat (SEARCH_CYCLES / 2 - 3) @(negedge clk);
        check("busy, done early", done, 0);
        repeat (2) @(negedge clk);
        check_outputs("busy", 1'b1, 20, 1'b1, 1'b1);

        // outputs follow sel while the other core is searched
        // The low core holds a loaded code that clears its threshold, so that a
        // result written to the selected core instead of the searched one shows.
        set_threshold_between(0, 3);
        @(negedge clk) sel = 1'b0;
        code_in = 5'd6;
        load = 1'b1;
        @(negedge clk) load = 1'b0;
        sel = 1'b1;
        start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (SEARCH_CYCLES / 2) @(negedge clk);
        check_outputs("sel moved during high search", 1'b0, 6, 1'b0, 1'b0);
        repeat (SEARCH_CYCLES / 2) @(negedge clk);
        check_outputs("sel moved, low kept", 1'b0, 6, 1'b0, 1'b0);
        check("sel moved, high done", dut.core_done[1], 1);

        // reset in the middle of a search, away from a clock edge
        @(negedge clk) sel = 1'b0;
        start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (SEARCH_CYCLES / 2) @(negedge clk);
        #2 rst_n = 1'b0;
        #1;
        check("reset mid-search, code", code, 16);
        check("reset mid-search, done", done, 0);
        sel = 1'b1;
        #1;
        check("reset mid-search, other core code", code, 16);
        check("reset mid-search, other core done", done, 0);
        @(negedge clk) rst_n = 1'b1;
        check_outputs("after reset mid-search, low", 1'b0, 16, 1'b0, 1'b0);
        check_outputs("after reset mid-search, high", 1'b1, 16, 1'b0, 1'b0);

        // a search still runs after that reset
        set_threshold_between(0, 16);
        search_and_check("after reset mid-search", 1'b0);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0 || passed == 0) $fatal(1);
        $finish;
    end

endmodule
