`timescale 1ns/1ps

module trim_fsm;

    // CLOCK AND SEARCH
    localparam real CLOCK_PERIOD   = 100.0;    // ns, 10 MHz
    localparam int  SETTLE_CYCLES  = 96;
    localparam int  SEARCH_CYCLES  = 5 * SETTLE_CYCLES;
    localparam int  SEARCH_SLACK   = 4;        // synchronisers and the output register
    localparam int  WATCHDOG       = SEARCH_CYCLES + 50;

    // REGULATOR AND COMPARATOR MODEL
    localparam real VTARGET          = 1.20;   // V
    localparam real TAU              = 1000.0; // ns
    localparam real MODEL_STEP       = 7.0;    // ns, off the clock grid
    localparam real COMPARATOR_DELAY = 180.0;  // ns
    localparam real MINIMUM_MARGIN   = 0.1e-3; // V, between a case and its nearest code

    logic       clk = 1'b0;
    logic       clock_running = 1'b0;
    logic       rst_n = 1'bx;
    logic       compare_high;
    logic [4:0] code;
    logic       compare_enable;
    logic       done;

    real  regulator_offset  = 0.0;
    real  comparator_offset = 0.0;
    real  vout = VTARGET;
    real  settle_factor;
    logic above_target = 1'b0;
    logic comparator_output = 1'b0;
    logic disturbance = 1'b0;

    int   bench_failures = 0;
    int   reset_unknowns = 0;
    int   checks = 0;
    logic monitor_on = 1'b0;

    always #(CLOCK_PERIOD / 2) if (clock_running) clk = ~clk;

    trim_search #(.SETTLE_CYCLES(SETTLE_CYCLES)) dut (
        .clk(clk),
        .rst_n(rst_n),
        .compare_high(compare_high),
        .code(code),
        .compare_enable(compare_enable),
        .done(done)
    );

    // DIVIDER STEPS
    // Unequal steps around 3 mV, so that codes 0 and 31 sit at -48.0 and +45.1 mV.
    function automatic real step_size(input int index);
        case (index % 4)
            0:       return 2.7e-3;
            1:       return 3.1e-3;
            2:       return 3.3e-3;
            default: return 2.9e-3;
        endcase
    endfunction

    function automatic real code_voltage(input int trim, input real offset);
        real voltage;
        voltage = VTARGET + offset;
        for (int index = 16; index < trim; index++)
            voltage = voltage + step_size(index);
        for (int index = trim; index < 16; index++)
            voltage = voltage - step_size(index);
        return voltage;
    endfunction

    // EXPECTED CODE
    // Every code is tried in turn, without the search's own bit order.
    function automatic int expected_code(input real offset, input real threshold_offset);
        int best;
        best = 0;
        for (int trim = 0; trim < 32; trim++)
            if (code_voltage(trim, offset) <= VTARGET + threshold_offset)
                best = trim;
        return best;
    endfunction

    function automatic real case_margin(input real offset, input real threshold_offset);
        real margin;
        real distance;
        margin = 1.0;
        for (int trim = 0; trim < 32; trim++) begin
            distance = code_voltage(trim, offset) - (VTARGET + threshold_offset);
            if (distance < 0.0)
                distance = -distance;
            if (distance < margin)
                margin = distance;
        end
        return margin;
    endfunction

    // REGULATOR
    // First-order settling towards the voltage of the present code.
    initial settle_factor = 1.0 - $exp(-MODEL_STEP / TAU);

    always #(MODEL_STEP) begin
        vout = vout + (code_voltage(code, regulator_offset) - vout) * settle_factor;
        above_target = vout > VTARGET + comparator_offset;
    end

    // COMPARATOR
    always @(above_target)
        comparator_output <= #(COMPARATOR_DELAY) above_target;

    assign compare_high = (compare_enable & comparator_output) | disturbance;

    // CHECKS
    // Icarus 13 returns 1 from $isunknown on a concatenation of known bits, so a reduction XOR is used.
    function automatic logic outputs_unknown();
        return (^{code, compare_enable, done}) === 1'bx;
    endfunction

    task automatic fail(input string message);
        bench_failures++;
        $display("FAIL at %0t: %s", $time, message);
    endtask

    task automatic check(input logic condition, input string message);
        checks++;
        if (condition !== 1'b1)
            fail(message);
    endtask

    task automatic check_known(input string moment);
        if (outputs_unknown()) begin
            reset_unknowns++;
            $display("UNKNOWN at %0t (%s): code %b compare_enable %b done %b",
                     $time, moment, code, compare_enable, done);
        end
    endtask

    always @(negedge clk)
        if (monitor_on)
            check_known("clock");

    task automatic check_reset_state(input string name);
        check(code === 5'd16, $sformatf("%s: code %0d in reset, not 16", name, code));
        check(compare_enable === 1'b0, $sformatf("%s: compare_enable %b in reset", name, compare_enable));
        check(done === 1'b0, $sformatf("%s: done %b in reset", name, done));
    endtask

    // Asserts reset off the clock edge, with the model set to the case.
    task automatic start_reset(input real offset, input real threshold_offset);
        @(negedge clk);
        #13 rst_n = 1'b0;
        regulator_offset  = offset;
        comparator_offset = threshold_offset;
        #1 check_known("1 ns after reset assertion");
    endtask

    // Releases reset and waits for done. Returns the clock cycles taken.
    task automatic release_and_search(input string name, output int cycles);
        @(negedge clk);
        #29 rst_n = 1'b1;
        cycles = 0;
        while (done !== 1'b1 && cycles < WATCHDOG) begin
            @(negedge clk);
            cycles++;
            if (cycles > SEARCH_SLACK && done !== 1'b1)
                check(compare_enable === 1'b1,
                      $sformatf("%s: compare_enable low during the search at cycle %0d", name, cycles));
            if (cycles == SETTLE_CYCLES - 2)
                check(code === 5'd16, $sformatf("%s: code %0d before the first decision, not 16", name, code));
        end
    endtask

    task automatic check_result(input string name, input int expected, input int cycles);
        check(done === 1'b1, $sformatf("%s: done not raised within %0d cycles", name, WATCHDOG));
        check(code === expected[4:0], $sformatf("%s: code %0d, expected %0d", name, code, expected));
        check(compare_enable === 1'b0, $sformatf("%s: compare_enable still high after done", name));
        check(cycles >= SEARCH_CYCLES && cycles <= SEARCH_CYCLES + SEARCH_SLACK,
              $sformatf("%s: search took %0d cycles, not %0d to %0d", name, cycles, SEARCH_CYCLES,
                        SEARCH_CYCLES + SEARCH_SLACK));
    endtask

    task automatic report_case(input string name, input real offset, input real threshold_offset,
                               input int expected, input int cycles);
        $display("case %-22s offset %+7.2f mV  comparator %+5.2f mV  expected %2d  code %2d  cycles %0d",
                 name, offset * 1e3, threshold_offset * 1e3, expected, code, cycles);
    endtask

    // CASES
    task automatic search_case(input string name, input real offset, input real threshold_offset);
        int expected;
        int cycles;
        expected = expected_code(offset, threshold_offset);
        check(case_margin(offset, threshold_offset) >= MINIMUM_MARGIN,
              $sformatf("%s: a code lies within 0.1 mV of the threshold, so settling could decide it", name));

        start_reset(offset, threshold_offset);
        repeat (20) @(negedge clk);
        check_reset_state(name);

        release_and_search(name, cycles);
        check_result(name, expected, cycles);
        report_case(name, offset, threshold_offset, expected, cycles);
    endtask

    // Offset placed so that the given code sits just below or just above the threshold.
    function automatic real offset_near(input int trim, input real distance);
        return -(code_voltage(trim, 0.0) - VTARGET) + distance;
    endfunction

    task automatic restart_case(input string name, input real first_offset, input real offset);
        int expected;
        int cycles;
        expected = expected_code(offset, 0.0);
        check(expected != expected_code(first_offset, 0.0),
              $sformatf("%s: both offsets give code %0d, so a missed restart would not show", name, expected));

        start_reset(first_offset, 0.0);
        repeat (20) @(negedge clk);
        @(negedge clk);
        #29 rst_n = 1'b1;
        repeat (2 * SETTLE_CYCLES + 20) @(negedge clk);
        check(done === 1'b0 && compare_enable === 1'b1, $sformatf("%s: search not running before the restart", name));

        #17 rst_n = 1'b0;
        regulator_offset = offset;
        #1 check_known("1 ns after reset in mid-search");
        check_reset_state({name, " at once"});
        repeat (10) @(negedge clk);
        check_reset_state(name);

        release_and_search(name, cycles);
        check_result(name, expected, cycles);
        report_case(name, offset, 0.0, expected, cycles);
    endtask

    task automatic hold_case(input string name, input real offset);
        logic [4:0] held;
        search_case(name, offset, 0.0);
        held = code;

        for (int move = 0; move < 4; move++) begin
            regulator_offset = offset + ((move % 2) ? -40.0e-3 : 35.0e-3);
            for (int cycle = 0; cycle < 100; cycle++) begin
                @(negedge clk);
                disturbance = cycle[2];
                check(code === held && done === 1'b1 && compare_enable === 1'b0,
                      $sformatf("%s: code %0d, done %b, compare_enable %b after done, held code %0d",
                                name, code, done, compare_enable, held));
            end
        end
        disturbance = 1'b0;
        $display("case %-22s code %0d held over 400 cycles of VOUT moves and comparator toggles", name, held);
    endtask

    // SEQUENCE
    initial begin
        $timeformat(-9, 0, " ns", 12);

        // Power-up with every flop unknown and the clock stopped, so that the reset must act alone
        #50 check(outputs_unknown(),
                  "outputs known before reset, so the reset test shows nothing");
        rst_n = 1'b0;
        monitor_on = 1'b1;
        #1 check_known("1 ns after reset assertion at power-up");
        #100 check_known("reset with the clock stopped");
        check_reset_state("power-up");
        clock_running = 1'b1;

        search_case("nominal",          1.1e-3,   0.0);
        search_case("search down",      17.6e-3,  0.0);
        search_case("search up",        -20.3e-3, 0.0);
        search_case("comparator offset", -5.2e-3, 4.4e-3);
        search_case("negative comparator", 8.3e-3, -6.1e-3);
        search_case("above range",      60.0e-3,  0.0);
        search_case("below range",      -60.0e-3, 0.0);
        search_case("code 16 just below", offset_near(16, -0.2e-3), 0.0);
        search_case("code 16 just above", offset_near(16, 0.2e-3), 0.0);
        search_case("code 20 just below", offset_near(20, -0.2e-3), 0.0);
        search_case("code 7 just above",  offset_near(7, 0.2e-3), 0.0);
        search_case("code 31 just below", offset_near(31, -0.2e-3), 0.0);
        search_case("code 31 just above", offset_near(31, 0.2e-3), 0.0);
        search_case("code 0 just below",  offset_near(0, -0.2e-3), 0.0);
        restart_case("reset in mid-search", 12.4e-3, -14.9e-3);
        hold_case("hold after done", -7.7e-3);

        rst_n = 1'b0;
        #1 check_known("final reset");
        monitor_on = 1'b0;

        $display("checks = %0d", checks);
        $display("bench_failures = %0d", bench_failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("trim_fsm: end of bench");
        $finish;
    end

    // Simulated-time limit in case a wait never ends
    initial begin
        #20_000_000;
        $display("trim_fsm: simulated-time limit reached");
        $finish;
    end

endmodule
