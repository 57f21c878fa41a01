// Jurvo logic bench on the model

`timescale 1ns/1ps

module jurvo_model_bench #(
    parameter real WATCHDOG = 1_500_000.0,
    parameter bit PD_AT_START = 1'b0
);

    localparam real LSB = 1.6 / 1024.0;
    localparam real STEP = 0.025;
    localparam real COMMON_MODE = 0.8;
    localparam real TIE_WINDOW = 1e-6;
    localparam real OUTPUT_WINDOW = 1.0;
    localparam real NEVER = 1.0;
    localparam int MAX_SAMPLES = 8192;
    localparam int MAX_CASES = 48;
    localparam int SHOWN_FAILURES = 60;

    // Sample modes
    localparam int NORMAL = 0;
    localparam int TIE = 1;
    localparam int STUCK1 = 2;
    localparam int STUCK2 = 3;

    real period = 50.0;
    bit clock_run = 1'b0;
    real clock_rise = -1.0;
    logic clk = 1'b0;
    logic pd = PD_AT_START;
    real vinp = COMMON_MODE;
    real vinn = COMMON_MODE;
    logic [9:0] dout;
    logic dvalid;

    jurvo_model #(.NOISE(1'b0)) dut (
        .VINP   (vinp),
        .VINN   (vinn),
        .CLK    (clk),
        .PD     (pd),
        .DOUT   (dout),
        .DVALID (dvalid)
    );

    // Logic outputs to the analog side and to the pins
    wire [34:0] logic_outputs = {dut.ctrl.SP, dut.ctrl.AMPREQ, dut.ctrl.GO1, dut.ctrl.GO2,
                                 dut.ctrl.UP1, dut.ctrl.DN1, dut.ctrl.UP2, dut.ctrl.DN2,
                                 dut.ctrl.DOUT, dut.ctrl.DVALID};

    // Clock, held at its level while clock_run is low
    initial forever begin
        wait (clock_run);
        #(period / 2.0);
        if (clock_run) begin
            clk = ~clk;
            if (clk === 1'b1)
                clock_rise = $realtime;
        end
    end

    // Check counters, per case
    int failures = 0;
    int checks = 0;
    int unknown_outputs = 0;
    string case_name [0:MAX_CASES-1];
    int case_failures [0:MAX_CASES-1];
    int case_codes [0:MAX_CASES-1];
    int case_queued [0:MAX_CASES-1];
    int case_taken [0:MAX_CASES-1];
    int case_count = 0;
    int current_case = 0;
    bit finished = 1'b0;

    task automatic fail_in(input int index, input string what);
        failures++;
        case_failures[index]++;
        if (failures <= SHOWN_FAILURES)
            $display("FAIL at %0.3f ns in %s: %s", $realtime, case_name[index], what);
        else if (failures == SHOWN_FAILURES + 1)
            $display("FAIL: further failures are counted, not shown");
    endtask

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok)
            fail_in(current_case, what);
    endtask

    // Samples, numbered from the start of the run
    real sample_vin [1:MAX_SAMPLES];
    int sample_case [1:MAX_SAMPLES];
    int sample_mode [1:MAX_SAMPLES];
    bit sample_required [1:MAX_SAMPLES];
    bit [4:0] sample_forced1 [1:MAX_SAMPLES];
    bit [5:0] sample_forced2 [1:MAX_SAMPLES];
    int samples = 0;
    int release_base = 0;
    int stage1_sample = 0;
    int stage2_sample = 0;

    // Inputs waiting for a sampling edge
    real queue_vin [$];
    int queue_mode [$];
    int queue_case [$];
    real applied_vin = 0.0;
    int applied_mode = NORMAL;
    int applied_case = 0;
    bit applied_required = 1'b0;
    integer filler_seed = 7001;

    task automatic apply_next();
        if (queue_vin.size() > 0) begin
            applied_vin = queue_vin.pop_front();
            applied_mode = queue_mode.pop_front();
            applied_case = queue_case.pop_front();
            applied_required = 1'b1;
        end else begin
            applied_vin = -0.78 + 1.56 * ($unsigned($random(filler_seed)) / 4294967296.0);
            applied_mode = NORMAL;
            applied_case = current_case;
            applied_required = 1'b0;
        end
        vinp = COMMON_MODE + applied_vin / 2.0;
        vinn = COMMON_MODE - applied_vin / 2.0;
    endtask

    // Expected codes
    function automatic int clipped(input int code);
        return code < 0 ? 0 : (code > 1023 ? 1023 : code);
    endfunction

    function automatic int ideal_code(input real vin);
        real position;
        position = $floor((vin + 0.8) / LSB);
        if (position < 0.0)
            return 0;
        if (position > 1023.0)
            return 1023;
        return int'(position);
    endfunction

    // Both searches with forced decisions low, as the guard forces them
    function automatic int forced_code(input real vin, input bit [4:0] forced1, input bit [5:0] forced2);
        real level, residue;
        int d1, d2;
        bit decision;
        level = 0.0;
        d1 = 0;
        for (int k = 4; k >= 0; k--) begin
            decision = !forced1[k] && vin > level;
            d1 = 2 * d1 + decision;
            level += (decision ? STEP : -STEP) * (2.0 ** k);
        end
        residue = 16.0 * (vin - level);
        level = 0.0;
        d2 = 0;
        for (int k = 4; k >= 0; k--) begin
            decision = !forced2[k + 1] && residue > level;
            d2 = 2 * d2 + decision;
            level += (decision ? STEP : -STEP) * (2.0 ** k);
        end
        decision = !forced2[0] && residue > level;
        d2 = 2 * d2 + decision;
        return clipped(32 * d1 + d2 - 16);
    endfunction

    function automatic int expected_code(input real vin, input bit [4:0] forced1, input bit [5:0] forced2);
        if (forced1 == 5'b00000 && forced2 == 6'b000000)
            return ideal_code(vin);
        return forced_code(vin, forced1, forced2);
    endfunction

    // Check one code against its sample
    task automatic check_code(input int sample);
        int low, high, middle, code, index;
        real vin;
        bit [4:0] forced1;
        bit [5:0] forced2;
        vin = sample_vin[sample];
        forced1 = sample_forced1[sample];
        forced2 = sample_forced2[sample];
        index = sample_case[sample];

        // Accept either code next to a boundary closer than TIE_WINDOW
        low = expected_code(vin - TIE_WINDOW, forced1, forced2);
        high = expected_code(vin + TIE_WINDOW, forced1, forced2);
        middle = expected_code(vin, forced1, forced2);
        if (middle < low) low = middle;
        if (middle > high) high = middle;
        if (low > high) begin
            middle = low;
            low = high;
            high = middle;
        end
        code = dout;

        checks++;
        if ((^dout === 1'bx) || code < low || code > high)
            fail_in(index, $sformatf("sample %0d at %+.6f V (stage-1 forced %b, stage-2 forced %b): code %0d, expected %0d%s",
                                     sample - release_base, vin, forced1, forced2, code, low,
                                     high > low ? $sformatf(" to %0d", high) : ""));

        // Mode checks
        case (sample_mode[sample])
            TIE: begin
                checks += 2;
                if (forced1 == 5'b00000)
                    fail_in(index, $sformatf("the tie of sample %0d did not end through the guard", sample - release_base));
                if (code != 511 && code != 512)
                    fail_in(index, $sformatf("tie code %0d is not 511 or 512", code));
            end
            STUCK1: begin
                checks++;
                if (forced1 != 5'b11111)
                    fail_in(index, $sformatf("stage-1 decisions forced %b, not all five", forced1));
            end
            STUCK2: begin
                checks++;
                if (!forced2[5])
                    fail_in(index, $sformatf("stage-2 decisions forced %b, not the first", forced2));
            end
            default: ;
        endcase

        case_codes[index]++;
        if (sample_required[sample])
            case_taken[index]++;
    endtask

    // Power-down state
    real pd_rise = -1e9;
    bit reset_acted = 1'b0;

    function automatic int unknown_count();
        int count;
        count = 0;
        for (int k = 0; k < 35; k++)
            if (logic_outputs[k] !== 1'b0 && logic_outputs[k] !== 1'b1)
                count++;
        for (int k = 0; k < 10; k++)
            if (dout[k] !== 1'b0 && dout[k] !== 1'b1)
                count++;
        if (dvalid !== 1'b0 && dvalid !== 1'b1)
            count++;
        return count;
    endfunction

    // Sampling edges, strobe pattern and codes
    real last_rise = -1e9;
    real last_sampling = -1e9;
    event sampled;
    event stage2_started;

    always @(posedge clk) begin : rise
        bit sampling;
        int number, conversions;
        last_rise = $realtime;
        sampling = dut.sp === 1'b1 && pd === 1'b0;
        conversions = dut.conversions;
        if (sampling) begin
            if (samples == MAX_SAMPLES)
                $fatal(1, "bench: more than %0d samples", MAX_SAMPLES);
            samples++;
            sample_vin[samples] = applied_vin;
            sample_mode[samples] = applied_mode;
            sample_case[samples] = applied_required ? applied_case : current_case;
            sample_required[samples] = applied_required;
            sample_forced1[samples] = 5'b00000;
            sample_forced2[samples] = 6'b000000;
            stage1_sample = samples;
            last_sampling = $realtime;
            -> sampled;
        end
        number = samples - release_base;

        #(OUTPUT_WINDOW);
        if (pd === 1'b0 && reset_acted && pd_rise < last_rise) begin
            if (sampling)
                check(dut.conversions == conversions + 1, "the model samples at the sampling edge");
            else
                check(dut.conversions == conversions, "the model samples only at a sampling edge");
            if (sampling && number >= 3) begin
                check(dvalid === 1'b1, $sformatf("DVALID high at sampling edge %0d after the release", number));
                check_code(samples - 2);
            end else if (sampling) begin
                check(dvalid === 1'b0, $sformatf("DVALID low at sampling edge %0d after the release", number));
            end else begin
                check(dvalid === 1'b0, "DVALID low at a CLK rise that does not sample");
            end
        end
        if (sampling)
            apply_next();
    end

    // Stage-2 sampling edges
    always @(negedge clk)
        if (dut.sp === 1'b1 && pd === 1'b0 && stage1_sample > release_base) begin
            stage2_sample = stage1_sample;
            -> stage2_started;
        end

    // Count set bits
    // Icarus gives a wrong $countones for an expression of hierarchical vectors.
    function automatic int ones(input logic [4:0] value);
        int count;
        count = 0;
        for (int k = 0; k < 5; k++)
            if (value[k] === 1'b1)
                count++;
        return count;
    endfunction

    // Forced decisions, by the bit that the logic stores
    int forced_seen1 = 0;
    int forced_seen2 = 0;

    always @(posedge dut.ready1)
        if (dut.forced_decisions[1] != forced_seen1) begin
            int bit_index;
            forced_seen1 = dut.forced_decisions[1];
            bit_index = 4 - ones(dut.ctrl.UP1 | dut.ctrl.DN1);
            if (pd === 1'b0 && stage1_sample > release_base && bit_index >= 0)
                sample_forced1[stage1_sample] = sample_forced1[stage1_sample] | (5'b00001 << bit_index);
        end

    always @(posedge dut.ready2)
        if (dut.forced_decisions[2] != forced_seen2) begin
            int bit_index;
            forced_seen2 = dut.forced_decisions[2];
            bit_index = 5 - ones(dut.ctrl.decided2);
            if (pd === 1'b0 && stage2_sample > release_base && dut.ctrl.done2 === 1'b0)
                sample_forced2[stage2_sample] = sample_forced2[stage2_sample] | (6'b000001 << bit_index);
        end

    // Comparator that never answers
    // The model has no hook that stops one stage's comparator, so comp_delay
    // is raised past guard_delay by hierarchical reference while only that
    // stage is deciding. Every decision then ends through the guard. Stage 2
    // is released when the next stage-1 search starts, which at 20 MHz leaves
    // its first four decisions forced.
    real nominal_delay = 0.0;
    real comparator_delay = 0.0;
    bit stuck1 = 1'b0;
    bit stuck2 = 1'b0;

    task automatic set_comparator();
        dut.comp_delay = (stuck1 || stuck2) ? NEVER : comparator_delay;
    endtask

    always @(posedge dut.hold_seen[1]) begin
        stuck2 = 1'b0;
        stuck1 = pd === 1'b0 && stage1_sample > release_base && sample_mode[stage1_sample] == STUCK1;
        set_comparator();
    end

    always @(posedge dut.ctrl.AMPREQ)
        if (stuck1) begin
            stuck1 = 1'b0;
            set_comparator();
        end

    always @(posedge dut.hold_seen[2])
        if (pd === 1'b0 && stage2_sample > release_base && sample_mode[stage2_sample] == STUCK2) begin
            stuck2 = 1'b1;
            set_comparator();
        end

    always @(posedge dut.ctrl.done2)
        if (stuck2) begin
            stuck2 = 1'b0;
            set_comparator();
        end

    // Output changes only just after a CLK rise, or in power-down
    always @(dout)
        if (reset_acted && pd_rise < $realtime - OUTPUT_WINDOW && pd === 1'b0)
            check($realtime - last_sampling <= OUTPUT_WINDOW, "DOUT changes only just after a sampling edge");

    always @(dvalid)
        if (reset_acted && pd_rise < $realtime - OUTPUT_WINDOW && pd === 1'b0)
            check($realtime - last_rise <= OUTPUT_WINDOW, "DVALID changes only just after a CLK rise");

    // Never switch one bottom plate both ways
    always @(dut.ctrl.UP1 or dut.ctrl.DN1 or dut.ctrl.UP2 or dut.ctrl.DN2)
        if (reset_acted)
            check((dut.ctrl.UP1 & dut.ctrl.DN1) == 5'b00000 && (dut.ctrl.UP2 & dut.ctrl.DN2) == 5'b00000,
                  "UP and DN never both high on one bit");

    // Unknown outputs after the first reset
    always @(logic_outputs or dout or dvalid or clk)
        if (reset_acted)
            unknown_outputs += unknown_count();

    // Power-down: every output low at once and while PD is high
    always @(posedge pd) begin
        pd_rise = $realtime;
        stuck1 = 1'b0;
        stuck2 = 1'b0;
        set_comparator();
        #0.01;
        check(logic_outputs === 35'd0, "the logic's outputs are low 10 ps after PD rises");
        #(OUTPUT_WINDOW - 0.01);
        if (!reset_acted) begin
            reset_acted = 1'b1;
            unknown_outputs += unknown_count();
        end
        if (pd === 1'b1)
            check(dout === 10'd0 && dvalid === 1'b0, "DOUT and DVALID are low 1 ns after PD rises");
    end

    always @(logic_outputs or dout or dvalid)
        if (pd === 1'b1 && reset_acted && $realtime > pd_rise + OUTPUT_WINDOW)
            check(logic_outputs === 35'd0 && dout === 10'd0 && dvalid === 1'b0, "outputs stay low in power-down");

    // Wake-up: the first sampling edge is the fourth CLK rise after the release
    always @(negedge pd) begin : wake
        real released;
        int rises;
        bit coincident;
        released = $realtime;
        release_base = samples;
        stage2_sample = 0;
        coincident = clock_rise == released;
        rises = coincident ? 1 : 0;
        forever begin
            @(posedge clk);
            if (pd !== 1'b0)
                disable wake;
            if ($realtime == released)
                coincident = 1'b1;
            rises++;
            if (dut.sp === 1'b1) begin
                if (coincident)
                    check(rises == 4 || rises == 5,
                          $sformatf("first sampling edge at CLK rise %0d after a release on a rise, not 4 or 5", rises));
                else
                    check(rises == 4, $sformatf("first sampling edge at CLK rise %0d after the release, not 4", rises));
                disable wake;
            end
            if (rises >= 6) begin
                check(1'b0, "no sampling edge by the sixth CLK rise after the release");
                disable wake;
            end
        end
    end

    // Sequence helpers
    task automatic begin_case(input string name);
        if (case_count == MAX_CASES)
            $fatal(1, "bench: more than %0d cases", MAX_CASES);
        case_name[case_count] = name;
        case_failures[case_count] = 0;
        case_codes[case_count] = 0;
        case_queued[case_count] = 0;
        case_taken[case_count] = 0;
        current_case = case_count;
        case_count++;
        $display("case %0d: %s", current_case + 1, name);
    endtask

    task automatic queue(input real vin, input int mode);
        queue_vin.push_back(vin);
        queue_mode.push_back(mode);
        queue_case.push_back(current_case);
        case_queued[current_case]++;
    endtask

    // Wait for every queued code of the case, bounded by conversions
    task automatic drain();
        int rises, limit;
        rises = 0;
        limit = 2 * (case_queued[current_case] - case_taken[current_case]) + 16;
        while (case_taken[current_case] < case_queued[current_case] && rises < limit) begin
            @(posedge clk);
            rises++;
        end
        #(2 * OUTPUT_WINDOW);
        check(case_taken[current_case] == case_queued[current_case],
              $sformatf("%0d of %0d queued codes arrived", case_taken[current_case], case_queued[current_case]));
        $display("  %0d of %0d queued codes checked, %0d failures so far", case_taken[current_case],
                 case_queued[current_case], case_failures[current_case]);
    endtask

    // Inputs alternating between the ends, so each follows a large step
    real dc16 [0:15];

    task automatic queue_dc16(input int mode);
        for (int k = 0; k < 8; k++) begin
            queue(dc16[k], mode);
            queue(dc16[15 - k], mode);
        end
    endtask

    task automatic queue_every_code();
        for (int k = 0; k < 512; k++) begin
            queue(-0.8 + (k + 0.5) * LSB, NORMAL);
            queue(-0.8 + (1023 - k + 0.5) * LSB, NORMAL);
        end
    endtask

    task automatic queue_thresholds();
        for (int j = 1; j < 16; j++) begin
            queue(-0.8 + 0.05 * j - 0.001, NORMAL);
            queue(0.8 - 0.05 * j + 0.001, NORMAL);
            queue(-0.8 + 0.05 * j + 0.001, NORMAL);
            queue(0.8 - 0.05 * j - 0.001, NORMAL);
        end
        queue(-0.001, NORMAL);
        queue(0.001, NORMAL);
    endtask

    task automatic queue_boundaries();
        integer seed;
        int boundary;
        seed = 7002;
        for (int k = 0; k < 64; k++) begin
            boundary = 1 + ($unsigned($random(seed)) % 1023);
            queue(-0.8 + (boundary - 0.05) * LSB, NORMAL);
            queue(-0.8 + (boundary + 0.05) * LSB, NORMAL);
        end
    endtask

    task automatic queue_ends();
        real levels [0:9];
        levels = '{1.2, 1.0, 0.9, 0.81, 0.8001, 0.8, 0.8 - 0.4 * LSB, 0.8 - 1.6 * LSB, 0.8 - 16.5 * LSB, 0.78};
        for (int k = 0; k < 10; k++) begin
            queue(-levels[k], NORMAL);
            queue(levels[k], NORMAL);
        end
    endtask

    // PD in the middle of a search, then release and convert
    function automatic int decisions_made(input int stage);
        if (stage == 1)
            return ones(dut.ctrl.UP1 | dut.ctrl.DN1);
        return ones(dut.ctrl.decided2);
    endfunction

    task automatic power_down_in_search(input int stage, input bit stop_clock);
        int wanted, waited;
        logic level;
        wanted = stage == 1 ? 2 : 3;
        if (stage == 1)
            @(sampled);
        else
            @(stage2_started);
        if (stop_clock)
            clock_run = 1'b0;
        level = clk;

        // Wait until the search is under way
        waited = 0;
        while (decisions_made(stage) < wanted && waited < 400) begin
            #0.05;
            waited++;
        end
        #0.3;
        if (stage == 1)
            check(dut.ctrl.GO1 === 1'b1 && decisions_made(1) >= 1 && decisions_made(1) <= 4,
                  $sformatf("a stage-1 search is under way at PD (%0d decisions)", decisions_made(1)));
        else
            check(dut.ctrl.GO2 === 1'b1 && decisions_made(2) >= 1 && decisions_made(2) <= 4,
                  $sformatf("a stage-2 search is under way at PD (%0d decisions)", decisions_made(2)));
        pd = 1'b1;

        if (stop_clock) begin
            #200;
            check(clk === level, "CLK stayed stopped through power-down");
            pd = 1'b0;
            #200;
            check(logic_outputs === 35'd0 && dout === 10'd0 && dvalid === 1'b0,
                  "outputs stay low after the release until CLK runs");
            clock_run = 1'b1;
        end else begin
            repeat (3) @(posedge clk);
            #(period * 0.25) pd = 1'b0;
        end
        queue_dc16(NORMAL);
        drain();
    endtask

    // PD released near a CLK edge
    task automatic release_near(input bit at_rise, input real offset);
        @(posedge clk);
        #(period * 0.3) pd = 1'b1;
        repeat (2) @(posedge clk);
        #((at_rise ? period : period / 2.0) + offset) pd = 1'b0;
        queue_dc16(NORMAL);
        drain();
    endtask

    // Report
    task automatic report();
        finished = 1'b1;
        $display("");
        $display("case results:");
        for (int k = 0; k < case_count; k++)
            $display("  %2d  %-62s %5d codes %5d failures  %s", k + 1, case_name[k], case_codes[k], case_failures[k],
                     case_failures[k] == 0 ? "pass" : "FAIL");
        $display("model: %0d conversions, %0d forced stage-1 and %0d forced stage-2 decisions, %0d clipped residues",
                 dut.conversions, dut.forced_decisions[1], dut.forced_decisions[2], dut.clipped_residues);
        $display("checks made: %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
    endtask

    // Test sequence
    initial begin : test_sequence
        wait (dut.loaded === 1'b1);
        nominal_delay = dut.comp_delay;
        comparator_delay = nominal_delay;
        forced_seen1 = dut.forced_decisions[1];
        forced_seen2 = dut.forced_decisions[2];
        for (int k = 0; k < 16; k++)
            dc16[k] = -0.78 + 0.104 * k;
        apply_next();
        $display("bench: comparator %.2f ns, guard %.2f ns, settle delay %.2f ns",
                 dut.comp_delay * 1e9, dut.guard_delay * 1e9, dut.settle_delay * 1e9);

        // Power-up with PD high from time 0, which gives the logic no edge
        if (PD_AT_START) begin
            begin_case("power-up, PD high from time 0 with CLK running, 20 MHz");
            clock_run = 1'b1;
            #1;
            check(unknown_count() == 0 && logic_outputs === 35'd0 && dout === 10'd0 && dvalid === 1'b0,
                  "outputs known and low 1 ns into a power-up with PD high from time 0");
            reset_acted = 1'b1;
            unknown_outputs += unknown_count();
            repeat (3) @(posedge clk);
            #(period * 0.25) pd = 1'b0;
            queue_dc16(NORMAL);
            drain();
            report();
            $finish(0);
        end

        // Power-up with CLK stopped: PD rises after time 0
        begin_case("power-up, PD rises at 2 ns with CLK stopped, 20 MHz");
        #2 pd = 1'b1;
        #3;
        check(unknown_count() == 0 && logic_outputs === 35'd0 && dout === 10'd0 && dvalid === 1'b0,
              "outputs known and low after the PD edge alone");
        clock_run = 1'b1;
        repeat (3) @(posedge clk);
        #(period * 0.25) pd = 1'b0;
        queue_dc16(NORMAL);
        drain();

        // Transfer at 20 MHz
        begin_case("every code at its centre, 20 MHz");
        queue_every_code();
        drain();

        begin_case("stage-1 thresholds 1 mV either side, 20 MHz");
        queue_thresholds();
        drain();

        begin_case("code boundaries 0.05 LSB either side, 20 MHz");
        queue_boundaries();
        drain();

        begin_case("range ends and beyond them, 20 MHz");
        queue_ends();
        drain();

        // Ties and the guard
        begin_case("exact 0 V tie, 20 MHz");
        for (int k = 0; k < 6; k++) begin
            queue(0.0, TIE);
            queue(dc16[k % 2 == 0 ? 0 : 15], NORMAL);
        end
        queue(0.0, TIE);
        queue(0.0, TIE);
        drain();

        begin_case("late decisions, comparator 0.2 ns inside the guard, 20 MHz");
        comparator_delay = dut.guard_delay - 0.2e-9;
        set_comparator();
        queue_dc16(NORMAL);
        queue_thresholds();
        drain();
        comparator_delay = nominal_delay;
        set_comparator();

        begin_case("stage-1 comparator never answers, 20 MHz");
        for (int k = 0; k < 8; k++) begin
            queue(dc16[k], STUCK1);
            queue(dc16[15 - k], NORMAL);
            queue(-0.79 + 0.006 * k, STUCK1);
            queue(dc16[k], NORMAL);
        end
        drain();

        begin_case("stage-2 comparator never answers, 20 MHz");
        for (int k = 0; k < 8; k++) begin
            queue(dc16[k], STUCK2);
            queue(dc16[15 - k], NORMAL);
            queue(-0.01 + 0.003 * k, STUCK2);
            queue(dc16[k], NORMAL);
        end
        drain();

        // Power-down in the middle of a search
        begin_case("PD in a stage-1 search with CLK running, 20 MHz");
        power_down_in_search(1, 1'b0);

        begin_case("PD in a stage-2 search with CLK running, 20 MHz");
        power_down_in_search(2, 1'b0);

        begin_case("PD in a stage-1 search with CLK stopped high, 20 MHz");
        power_down_in_search(1, 1'b1);

        begin_case("PD in a stage-2 search with CLK stopped low, 20 MHz");
        power_down_in_search(2, 1'b1);

        // PD released near a CLK edge
        begin_case("PD released 20 ps before a CLK rise, 20 MHz");
        release_near(1'b1, -0.02);

        begin_case("PD released on a CLK rise, 20 MHz");
        release_near(1'b1, 0.0);

        begin_case("PD released 20 ps after a CLK rise, 20 MHz");
        release_near(1'b1, 0.02);

        begin_case("PD released 20 ps before a CLK fall, 20 MHz");
        release_near(1'b0, -0.02);

        begin_case("PD released on a CLK fall, 20 MHz");
        release_near(1'b0, 0.0);

        begin_case("PD released 20 ps after a CLK fall, 20 MHz");
        release_near(1'b0, 0.02);

        // CLK at 40 MHz, changed in power-down
        begin_case("CLK changed to 40 MHz in power-down");
        @(posedge clk);
        #(period * 0.3) pd = 1'b1;
        @(posedge clk);
        period = 25.0;
        repeat (3) @(posedge clk);
        #(period * 0.25) pd = 1'b0;
        queue_dc16(NORMAL);
        drain();

        begin_case("every code at its centre, 40 MHz");
        queue_every_code();
        drain();

        begin_case("stage-1 thresholds 1 mV either side, 40 MHz");
        queue_thresholds();
        drain();

        begin_case("range ends and beyond them, 40 MHz");
        queue_ends();
        drain();

        begin_case("exact 0 V tie, 40 MHz");
        for (int k = 0; k < 4; k++) begin
            queue(0.0, TIE);
            queue(dc16[15], NORMAL);
        end
        drain();

        begin_case("PD in a stage-1 search with CLK running, 40 MHz");
        power_down_in_search(1, 1'b0);

        begin_case("PD in a stage-2 search with CLK running, 40 MHz");
        power_down_in_search(2, 1'b0);

        report();
        $finish(0);
    end

    // Watchdog: a run that does not finish fails
    initial begin
        #(WATCHDOG);
        if (!finished) begin
            check(1'b0, $sformatf("watchdog: the sequence did not finish by %0.0f ns", WATCHDOG));
            report();
            $finish(0);
        end
    end

endmodule
