// Jurvo conversion control testbench

`timescale 1ns/1ps

module jurvo_ctrl_tb #(
    parameter bit PD_AT_START = 1'b0
);

    localparam real PERIOD = 50.0;
    localparam real LSB = 1.6 / 1024.0;
    localparam int  MAX_SAMPLES = 4096;

    // Device through its d_cosim wrapper
    logic        PD = PD_AT_START;
    logic        CLKI = 1'b0;
    logic        READY1 = 1'b0;
    logic        Q1 = 1'b0;
    logic        READY2 = 1'b0;
    logic        Q2 = 1'b0;
    logic [23:0] controls;
    logic [10:0] results;

    jurvo_ctrl_cosim dut (
        .inputs   ({PD, CLKI, READY1, Q1, READY2, Q2}),
        .controls (controls),
        .results  (results)
    );

    wire       SP     = controls[23];
    wire       AMPREQ = controls[22];
    wire       GO1    = controls[21];
    wire       GO2    = controls[20];
    wire [4:0] UP1    = controls[19:15];
    wire [4:0] DN1    = controls[14:10];
    wire [4:0] UP2    = controls[9:5];
    wire [4:0] DN2    = controls[4:0];
    wire [9:0] DOUT   = results[10:1];
    wire       DVALID = results[0];

    // Check counters
    int passed = 0;
    int failed = 0;
    int unknown_outputs = 0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            if (failed <= 40)
                $display("  FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    // Clock
    bit clock_enable = 1'b0;

    initial forever begin
        wait (clock_enable);
        #(PERIOD / 2) CLKI = 1'b1;
        #(PERIOD / 2) CLKI = 1'b0;
    end

    // Samples waiting to be taken, one per conversion
    real pend_vin[$];
    real pend_error[$];
    int  pend_timing[$];
    int  pend_stop1[$];
    int  pend_stop2[$];
    int  pend_pass[$];
    bit  pend_checked[$];

    // Samples taken since the last power-down release, by number
    real take_vin[MAX_SAMPLES];
    int  take_expected[MAX_SAMPLES];
    int  take_pass[MAX_SAMPLES];
    bit  take_checked[MAX_SAMPLES];
    int  sample_count = 0;
    int  generation = 0;
    int  codes_pushed = 0;
    int  codes_verified = 0;

    // Pass bookkeeping
    string pass_name[$];
    int    pass_codes[$];
    int    pass_errors[$];
    int    pass_worst[$];
    int    pass_sum[$];
    int    pass_left[$];

    function automatic int ideal_code(input real vin);
        real position;
        position = $floor((vin + 0.8) / LSB);
        if (position < 0.0)
            return 0;
        if (position > 1023.0)
            return 1023;
        return int'(position);
    endfunction

    // Differential level of an MCS DAC from VCM, 25 mV on the 1-unit group
    function automatic real dac_level(input logic [4:0] up, input logic [4:0] down);
        real level;
        level = 0.0;
        for (int k = 0; k < 5; k++)
            level += 0.025 * (2.0 ** k) * ((up[k] ? 1.0 : 0.0) - (down[k] ? 1.0 : 0.0));
        return level;
    endfunction

    // Comparator, ready and settle timing in ns: first decision, decision, ready high, settle
    function automatic real timing_value(input int mode, input int which);
        case (mode)
            0: return which == 0 ? 1.0 : which == 1 ? 0.4 : which == 2 ? 0.3 : 0.8;
            1: return which == 0 ? 2.0 : which == 1 ? 0.8 : which == 2 ? 0.3 : 1.2;
            2: return which == 0 ? 3.7 : which == 1 ? 1.5 : which == 2 ? 0.3 : 2.5;
            default: return which == 0 ? 5.0 : which == 1 ? 2.0 : which == 2 ? 0.5 : 4.0;
        endcase
    endfunction

    function automatic string timing_name(input int mode);
        case (mode)
            0: return "fast";
            1: return "typical";
            2: return "slow";
            default: return "slowest";
        endcase
    endfunction

    // Analog state of the two stages
    real vin1 = 0.0;
    real error1 = 0.0;
    int  timing1 = 0;
    int  stop1 = 5;
    real residue = 0.0;
    real vin2 = 0.0;
    int  timing2 = 0;
    int  stop2 = 6;
    int  timing_next2 = 0;
    int  stop_next2 = 6;
    real time_sample = -1.0;
    real time_stage2 = -1.0;
    real time_rise = -1.0;
    real time_fall = -1.0;

    // Take a sample at each sampling edge
    always @(posedge CLKI) begin
        time_rise = $realtime;
        if (SP === 1'b1 && PD === 1'b0) begin
            sample_count++;
            if (sample_count >= MAX_SAMPLES)
                check(1'b0, "sample numbers fit the record");
            time_sample = $realtime;
            residue = 0.0;
            if (pend_vin.size() > 0) begin
                vin1    = pend_vin.pop_front();
                error1  = pend_error.pop_front();
                timing1 = pend_timing.pop_front();
                stop1   = pend_stop1.pop_front();
                stop_next2 = pend_stop2.pop_front();
                take_pass[sample_count]    = pend_pass.pop_front();
                take_checked[sample_count] = pend_checked.pop_front();
            end else begin
                vin1 = 0.0;
                error1 = 0.0;
                timing1 = 0;
                stop1 = 5;
                stop_next2 = 6;
                take_pass[sample_count] = -1;
                take_checked[sample_count] = 1'b0;
            end
            timing_next2 = timing1;
            take_vin[sample_count] = vin1;
            take_expected[sample_count] = ideal_code(vin1);
        end
    end

    // Hand the held residue to stage 2 at its sampling edge
    always @(negedge CLKI) begin
        time_fall = $realtime;
        if (SP === 1'b1 && PD === 1'b0) begin
            time_stage2 = $realtime;
            vin2 = residue;
            timing2 = timing_next2;
            stop2 = stop_next2;
        end
    end

    // Stage-1 comparator and ready
    task automatic search1();
        int decisions;
        decisions = 0;
        #(timing_value(timing1, 0));
        while (GO1 === 1'b1 && decisions < stop1) begin
            Q1 = (vin1 + error1 > dac_level(UP1, DN1));
            #(timing_value(timing1, 1)) READY1 = 1'b1;
            decisions++;
            #(timing_value(timing1, 2)) READY1 = 1'b0;
            #(timing_value(timing1, 3));
        end
    endtask

    always @(posedge GO1) begin
        #0.001;
        check(time_sample == $realtime - 0.001, "GO1 rises only at a sampling edge");
        check(UP1 == 5'b00000 && DN1 == 5'b00000, "stage 1 starts from VCM");
        search1();
    end

    // Stage-2 comparator and ready
    task automatic search2();
        int decisions;
        decisions = 0;
        #(timing_value(timing2, 0));
        while (GO2 === 1'b1 && decisions < stop2) begin
            Q2 = (vin2 > dac_level(UP2, DN2));
            #(timing_value(timing2, 1)) READY2 = 1'b1;
            decisions++;
            #(timing_value(timing2, 2)) READY2 = 1'b0;
            #(timing_value(timing2, 3));
        end
    endtask

    always @(posedge GO2) begin
        #0.001;
        check(time_stage2 == $realtime - 0.001, "GO2 rises only at a stage-2 sampling edge");
        check(UP2 == 5'b00000 && DN2 == 5'b00000, "stage 2 starts from VCM");
        search2();
    end

    // Amplify the stage-1 residue by 16
    always @(posedge AMPREQ) begin
        residue = 16.0 * (vin1 - dac_level(UP1, DN1));
        #0.001;
        check((UP1 | DN1) == 5'b11111 && GO1 === 1'b0, "AMPREQ follows the fifth stage-1 decision and ends GO1");
        if (GO2 === 1'b0)
            check(UP2 == 5'b00000 && DN2 == 5'b00000, "cdac2 is at VCM when amplification starts");
    end

    always @(negedge AMPREQ) begin
        if (PD === 1'b0)
            check(time_stage2 == $realtime, "AMPREQ falls at the stage-2 sampling edge");
    end

    // End each search at its last decision, or stop it where its result is taken
    // A search whose readies stopped keeps its decisions until its clear.
    always @(negedge GO1) begin
        #0.001;
        if (PD === 1'b0)
            check(AMPREQ === 1'b1 || (time_rise == $realtime - 0.001 && SP === 1'b1),
                  "GO1 falls with the fifth decision, or at the CLKI rise that takes D1");
    end

    always @(negedge GO2) begin
        #0.001;
        if (PD === 1'b0)
            check((UP2 == 5'b00000 && DN2 == 5'b00000)
                  || (time_fall == $realtime - 0.001 && SP === 1'b0 && CLKI === 1'b0),
                  "UP2 and DN2 clear with the sixth decision, or GO2 falls at the CLKI fall that takes the code");
    end

    // Stage 1 is clear during tracking
    always @(negedge CLKI) begin
        if (SP === 1'b1 && PD === 1'b0) begin
            #0.5;
            check(UP1 == 5'b00000 && DN1 == 5'b00000 && GO1 === 1'b0 && AMPREQ === 1'b0,
                  "stage 1 is clear during tracking");
        end
    end

    // Never switch one bottom plate both ways
    always @(controls) begin
        if ((UP1 & DN1) != 5'b00000 || (UP2 & DN2) != 5'b00000)
            check(1'b0, "UP and DN never both high on one bit");
    end

    // Output strobe pattern and code check
    bit  reset_seen = 1'b0;
    real time_pd_rise = -1.0;

    always @(DOUT) begin
        if (reset_seen && $realtime != time_pd_rise && PD === 1'b0)
            check(time_sample == $realtime, "DOUT changes only at a sampling edge");
    end

    always @(DVALID) begin
        if (reset_seen && $realtime != time_pd_rise && PD === 1'b0)
            check(time_rise == $realtime, "DVALID changes only at a CLKI rise");
    end

    always @(posedge CLKI) begin : strobe_pattern
        bit sampling;
        sampling = (SP === 1'b1 && PD === 1'b0);
        #1;
        if (PD === 1'b0 && reset_seen) begin
            if (sampling)
                check(DVALID === (sample_count >= 3), $sformatf("DVALID at sampling edge %0d", sample_count));
            else
                check(DVALID === 1'b0, "DVALID is low after a CLKI rise that does not sample");
        end
    end

    always @(posedge DVALID) begin : code_check
        int number;
        int taken;
        int start;
        int difference;
        int signed_difference;
        number = sample_count;
        start = generation;
        #(PERIOD / 2);
        taken = number - 2;
        if (start == generation && taken >= 1 && take_checked[taken]) begin
            signed_difference = int'(DOUT) - take_expected[taken];
            difference = signed_difference < 0 ? -signed_difference : signed_difference;
            check(difference <= 1, $sformatf("sample %0d at %0.5f V: code %0d, ideal %0d",
                                             taken, take_vin[taken], DOUT, take_expected[taken]));
            codes_verified++;
            pass_codes[take_pass[taken]]++;
            if (difference > 1)
                pass_errors[take_pass[taken]]++;
            if (difference > pass_worst[take_pass[taken]])
                pass_worst[take_pass[taken]] = difference;
            pass_sum[take_pass[taken]] += signed_difference;
            pass_left[take_pass[taken]]--;
            if (pass_left[take_pass[taken]] == 0)
                finish_pass(take_pass[taken]);
        end
    end

    // Unknown outputs after the first reset
    // Icarus reports every concatenation as unknown in $isunknown, so XOR reduction is used.
    function automatic bit outputs_unknown();
        return (^controls === 1'bx) || (^results === 1'bx);
    endfunction

    always @(controls or results) begin
        if (reset_seen && outputs_unknown())
            unknown_outputs++;
    end

    always @(CLKI) begin
        if (reset_seen && outputs_unknown())
            unknown_outputs++;
    end

    // Power-down: outputs low at once and while PD is high
    always @(posedge PD) begin
        time_pd_rise = $realtime;
        generation++;
        #0.001;
        check({controls, results} === 35'd0, "every output is low right after PD rises");
        reset_seen = 1'b1;
    end

    always @(controls or results) begin
        if (PD === 1'b1 && reset_seen && $realtime > time_pd_rise + 0.0005)
            check({controls, results} === 35'd0, "outputs stay low in power-down");
    end

    // Wake-up: SP starts at the third CLKI rise after release
    int rises_after_release = -1;

    always @(negedge PD) begin
        if (reset_seen) begin
            rises_after_release = 0;
            sample_count = 0;
        end
    end

    always @(posedge CLKI) begin
        if (rises_after_release >= 0 && PD === 1'b0) begin
            rises_after_release++;
            #0.01;
            case (rises_after_release)
                1, 2: check(SP === 1'b0, $sformatf("SP low at CLKI rise %0d after release", rises_after_release));
                3: check(SP === 1'b1, "SP rises at the third CLKI rise after release");
                4: begin
                    check(SP === 1'b0 && sample_count == 1, "the fourth CLKI rise after release samples");
                    rises_after_release = -1;
                end
                default: ;
            endcase
        end
    end

    // Queue one pass of inputs
    task automatic push_sample(input real vin, input real error, input int timing,
                               input int stage1_stop, input int stage2_stop, input int pass,
                               input bit checked);
        pend_vin.push_back(vin);
        pend_error.push_back(error);
        pend_timing.push_back(timing);
        pend_stop1.push_back(stage1_stop);
        pend_stop2.push_back(stage2_stop);
        pend_pass.push_back(pass);
        pend_checked.push_back(checked);
        if (checked) begin
            codes_pushed++;
            pass_left[pass]++;
        end
    endtask

    // A correction that is off by one code stays within the tolerance, so the mean is checked too
    task automatic finish_pass(input int pass);
        real mean;
        mean = real'(pass_sum[pass]) / pass_codes[pass];
        $display("  %s: %0d codes, %0d off by more than 1, worst %0d, mean %+0.3f",
                 pass_name[pass], pass_codes[pass], pass_errors[pass], pass_worst[pass], mean);
        check(mean > -0.25 && mean < 0.25, $sformatf("%s: mean code error %+0.3f", pass_name[pass], mean));
    endtask

    function automatic int new_pass(input string name);
        pass_name.push_back(name);
        pass_codes.push_back(0);
        pass_errors.push_back(0);
        pass_worst.push_back(0);
        pass_sum.push_back(0);
        pass_left.push_back(0);
        return pass_name.size() - 1;
    endfunction

    // Alternate between the negative and positive halves, so every code follows a large step
    // Icarus fails on the size of a queue local to an automatic task, so these are static
    real negative[$];
    real positive[$];

    task automatic push_alternating(input int family, input real error, input int timing, input int pass);
        real level;
        for (int i = 0; i < family_size(family); i++) begin
            level = family_value(family, i);
            if (level < 0.0)
                negative.push_back(level);
            else
                positive.push_back(level);
        end
        while (negative.size() > 0 || positive.size() > 0) begin
            if (negative.size() > 0)
                push_sample(negative.pop_front(), error, timing, 5, 6, pass, 1'b1);
            if (positive.size() > 0)
                push_sample(positive.pop_front(), error, timing, 5, 6, pass, 1'b1);
        end
    endtask

    // Input families, each in ascending order
    integer seed = 12345;
    real dc16[$];
    real thresholds[$];
    real spread[$];
    real ends[$];

    task automatic build_inputs();
        for (int k = 0; k < 16; k++)
            dc16.push_back(-0.78 + 0.104 * k);
        for (int j = 1; j < 32; j++) begin
            thresholds.push_back(-0.8 + 0.05 * j - 0.001);
            thresholds.push_back(-0.8 + 0.05 * j + 0.001);
        end
        for (int k = 0; k < 64; k++)
            spread.push_back(-0.8 + 0.025 * (k + ($random(seed) & 32'h7fffffff) / 2147483648.0));
        ends.push_back(-0.8);
        ends.push_back(-0.8 + 0.4 * LSB);
        ends.push_back(-0.8 + 1.6 * LSB);
        ends.push_back(-0.0004);
        ends.push_back(0.0);
        ends.push_back(0.0004);
        ends.push_back(0.8 - 1.6 * LSB);
        ends.push_back(0.8 - 0.4 * LSB);
        ends.push_back(0.8);
    endtask

    localparam int DC16 = 0;
    localparam int THRESHOLDS = 1;
    localparam int SPREAD = 2;
    localparam int ENDS = 3;

    function automatic int family_size(input int family);
        case (family)
            DC16: return dc16.size();
            THRESHOLDS: return thresholds.size();
            SPREAD: return spread.size();
            default: return ends.size();
        endcase
    endfunction

    function automatic real family_value(input int family, input int index);
        case (family)
            DC16: return dc16[index];
            THRESHOLDS: return thresholds[index];
            SPREAD: return spread[index];
            default: return ends[index];
        endcase
    endfunction

    task automatic push_all_families(input real error, input int timing);
        string label;
        label = $sformatf("stage-1 error %+0.1f mV, %s readies", 1000.0 * error, timing_name(timing));
        push_alternating(DC16, error, timing, new_pass({"16 levels, ", label}));
        push_alternating(THRESHOLDS, error, timing, new_pass({"stage-1 thresholds +-1 mV, ", label}));
        push_alternating(SPREAD, error, timing, new_pass({"spread inputs, ", label}));
        push_alternating(ENDS, error, timing, new_pass({"range ends, ", label}));
    endtask

    // Wait for every queued code, bounded by conversions
    task automatic drain(input string what);
        int conversions;
        conversions = 0;
        while ((pend_vin.size() > 0 || codes_verified < codes_pushed) && conversions < 2000) begin
            @(posedge CLKI);
            @(posedge CLKI);
            conversions++;
        end
        check(codes_verified == codes_pushed,
              $sformatf("%s: %0d of %0d codes arrived", what, codes_verified, codes_pushed));
    endtask

    task automatic wait_sampling_edge();
        do @(posedge CLKI); while (!(time_sample == $realtime));
    endtask

    // Test sequence
    function automatic real stage1_error(input int index);
        case (index)
            0: return 0.0;
            1: return 0.025;
            2: return -0.025;
            3: return 0.011;
            default: return -0.007;
        endcase
    endfunction

    initial begin : test_sequence
        int pass;

        $display("jurvo_ctrl testbench");
        build_inputs();

        // PD high from time 0 gives the logic no edge at all, as at an
        // integrator's power-up
        if (PD_AT_START) begin
            $display("power-up: PD high from time 0, CLKI running");
            clock_enable = 1'b1;
            #1;
            check(!outputs_unknown() && {controls, results} == 35'd0,
                  "outputs known and low 1 ns into a power-up with PD high from time 0");
            reset_seen = 1'b1;
            time_pd_rise = 0.0;
            #(3.3 * PERIOD) PD = 1'b0;
            $display("release: PD falls between clock edges");
            for (int e = 0; e < 5; e++)
                push_all_families(stage1_error(e), e % 4);
            drain("conversions after a power-up with PD high from time 0");
            finish();
        end

        // PD rises after time 0 with no clock, as d_cosim delivers it
        $display("power-up: PD rises at 5 ns with CLKI stopped");
        #5 PD = 1'b1;
        #10;
        check(!outputs_unknown() && {controls, results} == 35'd0,
              "outputs known and low after the PD edge alone");

        // Release and convert
        clock_enable = 1'b1;
        #(3.3 * PERIOD) PD = 1'b0;
        $display("release: PD falls between clock edges");
        for (int e = 0; e < 5; e++)
            push_all_families(stage1_error(e), e % 4);
        drain("conversions");

        // Readies that stop
        $display("searches whose readies stop");
        pass = new_pass("after stopped searches");
        for (int k = 0; k < 24; k++) begin
            case (k % 6)
                1: push_sample(-0.3 + 0.01 * k, 0.0, 1, 2, 6, pass, 1'b0);
                3: push_sample(0.2 - 0.01 * k, 0.0, 2, 5, 3, pass, 1'b0);
                5: push_sample(0.45 - 0.02 * k, 0.0, 0, 0, 0, pass, 1'b0);
                default: push_sample((k % 4 == 0 ? 0.61 : -0.57) + 0.003 * k, 0.011, k % 4, 5, 6, pass, 1'b1);
            endcase
        end
        drain("stopped searches");

        // PD during a stage-1 search with the clock running
        $display("power-down during a stage-1 search, clock running");
        wait_sampling_edge();
        #4;
        check(GO1 === 1'b1 && (UP1 | DN1) != 5'b00000, "a stage-1 search is under way");
        PD = 1'b1;
        #(2.6 * PERIOD) PD = 1'b0;
        push_alternating(DC16, -0.013, 2, new_pass("16 levels after power-down, clock running"));
        drain("power-down with clock");

        // PD with the clock stopped, released before it starts again
        $display("power-down with the clock stopped");
        wait_sampling_edge();
        #(PERIOD / 2 + 10);
        clock_enable = 1'b0;
        #(PERIOD);
        check(CLKI === 1'b0 && {controls, results} != 35'd0, "outputs active when the clock stops");
        PD = 1'b1;
        #200 PD = 1'b0;
        #200;
        check({controls, results} === 35'd0, "outputs stay low after release until the clock runs");
        clock_enable = 1'b1;
        push_alternating(DC16, 0.02, 1, new_pass("16 levels after power-down, clock stopped"));
        drain("power-down without clock");

        // A PD pulse shorter than a clock phase
        $display("power-down pulse of 1 ns");
        wait_sampling_edge();
        #30 PD = 1'b1;
        #1 PD = 1'b0;
        push_alternating(THRESHOLDS, 0.0, 3, new_pass("stage-1 thresholds after a 1 ns power-down"));
        drain("short power-down");

        finish();
    end

    // Closing figures
    task automatic finish();
        check(unknown_outputs == 0, $sformatf("%0d unknown outputs after reset", unknown_outputs));
        $display("codes checked = %0d", codes_verified);
        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    endtask

    // Watchdog
    initial begin
        #5_000_000;
        check(1'b0, "watchdog: the testbench did not finish");
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
