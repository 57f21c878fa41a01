// Jurvo model testbench

`timescale 1ns/1ps

module jurvo_model_tb;

    parameter bit NOISE = 1'b1;

    localparam real COMMON_MODE = 0.8;
    localparam real FULL_SCALE = 0.8;
    localparam real INPUT_STEP = 0.25;
    localparam real PD_RISE = 2.0;
    localparam real PD_FALL = 22.0;
    localparam int WARM_UP_CODES = 4;
    localparam int LATENCY = 2;
    localparam int MAX_LEVELS = 64;

    real clock_mhz = 20.0;
    real period;
    int points = 4096;
    int cycles = 2039;
    real amplitude_dbfs = -0.2;
    real amplitude, frequency, phase = 0.3;
    string record_path, levels_path;
    bit level_mode;
    bit configured = 1'b0;
    real levels [0:MAX_LEVELS-1];
    int level_count = 0;

    real vinp = COMMON_MODE, vinn = COMMON_MODE;
    logic clk = 1'b0, pd = 1'b0;
    logic [9:0] dout;
    logic dvalid;

    jurvo_model #(.NOISE(NOISE)) dut (
        .VINP   (vinp),
        .VINN   (vinn),
        .CLK    (clk),
        .PD     (pd),
        .DOUT   (dout),
        .DVALID (dvalid)
    );

    // Read the levels, one a line, '#' comments
    task automatic read_levels(input string path);
        int handle, length, line_number, index;
        string line;
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "testbench: cannot open the level file %s", path);
        line_number = 0;
        while (!$feof(handle)) begin
            line = "";
            length = $fgets(line, handle);
            if (length == 0)
                break;
            line_number++;
            for (index = 0; index < line.len(); index++)
                if (line[index] == "#") begin
                    if (index == 0)
                        line = "";
                    else
                        line = line.substr(0, index - 1);
                    break;
                end
            line = dut.trimmed(line);
            if (line.len() == 0)
                continue;
            if (!dut.is_number(line))
                $fatal(1, "testbench: %s line %0d is not a level in volts: %s", path, line_number, line);
            if (level_count == MAX_LEVELS)
                $fatal(1, "testbench: %s holds more than %0d levels", path, MAX_LEVELS);
            levels[level_count] = line.atoreal();
            level_count++;
        end
        $fclose(handle);
        if (level_count == 0)
            $fatal(1, "testbench: %s holds no level", path);
    endtask

    // Plusargs
    initial begin
        if (!$value$plusargs("record=%s", record_path))
            $fatal(1, "testbench: give the output file as +record=FILE");
        void'($value$plusargs("clock_mhz=%f", clock_mhz));
        void'($value$plusargs("points=%d", points));
        void'($value$plusargs("cycles=%d", cycles));
        level_mode = $value$plusargs("levels=%s", levels_path);
        if (!(clock_mhz > 0.0))
            $fatal(1, "testbench: +clock_mhz must be positive");
        if (cycles % 2 == 0 || cycles <= 0 || cycles >= points / 2)
            $fatal(1, "testbench: +cycles=%0d must be odd and below half of %0d points", cycles, points);
        period = 1000.0 / clock_mhz;
        amplitude = FULL_SCALE * 10.0 ** (amplitude_dbfs / 20.0);
        frequency = cycles / real'(points) * clock_mhz / 2.0 * 1e6;
        if (level_mode)
            read_levels(levels_path);
        configured = 1'b1;
    end

    // Clock with its first rise one period in
    initial begin
        wait (configured);
        #(period - $realtime);
        forever begin
            clk = 1'b1;
            #(period / 2.0);
            clk = 1'b0;
            #(period / 2.0);
        end
    end

    // Power-down: raised after time 0 so that the logic sees an edge, then released
    initial begin
        #(PD_RISE) pd = 1'b1;
        #(PD_FALL - PD_RISE) pd = 1'b0;
    end

    // Sampling edge k: the first is the fourth CLK rise after the release
    function automatic real sampling_edge(input int k);
        return period * (4 + 2 * k);
    endfunction

    // Sine input, a coherent record near Nyquist
    initial begin
        wait (configured);
        if (!level_mode) begin
            $display("testbench: %0d MS/s, %0d points, %0d cycles, %.3f MHz at %.1f dBFS",
                     $rtoi(clock_mhz / 2.0), points, cycles, frequency / 1e6, amplitude_dbfs);
            forever begin
                real value;
                value = amplitude / 2.0 * $sin(2.0 * 3.141592653589793 * frequency * $realtime * 1e-9 + phase);
                vinp = COMMON_MODE + value;
                vinn = COMMON_MODE - value;
                #(INPUT_STEP);
            end
        end
    end

    // DC levels, each held for one conversion and changed in the hold phase
    initial begin
        wait (configured);
        if (level_mode) begin
            $display("testbench: %0d DC levels at %0d MS/s", level_count, $rtoi(clock_mhz / 2.0));
            vinp = COMMON_MODE + levels[0] / 2.0;
            vinn = COMMON_MODE - levels[0] / 2.0;
            for (int k = 1; k < level_count; k++) begin
                #(sampling_edge(k - 1) + 1.25 * period - $realtime);
                vinp = COMMON_MODE + levels[k] / 2.0;
                vinn = COMMON_MODE - levels[k] / 2.0;
            end
        end
    end

    // Record the codes, read mid-strobe
    int record_handle;
    int taken = 0;
    int skipped = 0;
    int level_codes [0:MAX_LEVELS-1];
    bit level_seen [0:MAX_LEVELS-1];

    initial
        for (int k = 0; k < MAX_LEVELS; k++)
            level_seen[k] = 1'b0;

    always @(negedge clk)
        if (dvalid === 1'b1) begin
            if ($isunknown(dout))
                $fatal(1, "testbench: DOUT is unknown at %t", $realtime);
            if (level_mode)
                take_level_code();
            else
                take_sine_code();
        end

    task automatic take_sine_code();
        if (skipped < WARM_UP_CODES) begin
            skipped++;
            return;
        end
        if (taken == 0) begin
            record_handle = $fopen(record_path, "w");
            if (record_handle == 0)
                $fatal(1, "testbench: cannot write %s", record_path);
            $fwrite(record_handle, "# Jurvo model record: corner %s, sample %s, noise %0s, %0d MS/s, %0d points, %0d cycles\n",
                    dut.corner, dut.sample, NOISE ? "on" : "off", $rtoi(clock_mhz / 2.0), points, cycles);
        end
        $fwrite(record_handle, "%0d\n", dout);
        taken++;
        if (taken == points)
            finish();
    endtask

    task automatic take_level_code();
        int conversion, index;
        conversion = $rtoi(($realtime - sampling_edge(0)) / (2.0 * period) + 0.5);
        index = conversion - LATENCY;
        if (index < 0 || index >= level_count)
            return;
        level_codes[index] = dout;
        level_seen[index] = 1'b1;
        if (index == level_count - 1) begin
            record_handle = $fopen(record_path, "w");
            if (record_handle == 0)
                $fatal(1, "testbench: cannot write %s", record_path);
            for (int k = 0; k < level_count; k++) begin
                if (!level_seen[k])
                    $fatal(1, "testbench: no code for level %0d (%g V)", k, levels[k]);
                $fwrite(record_handle, "%0d\n", level_codes[k]);
            end
            taken = level_count;
            finish();
        end
    endtask

    task automatic finish();
        $fclose(record_handle);
        $display("testbench: %0d codes written to %s", taken, record_path);
        $display("model: shortest amplification %.2f ns, longest search %.2f ns, longest stage-2 search %.2f ns",
                 dut.shortest_amplification * 1e9, dut.longest_search * 1e9, dut.longest_search2 * 1e9);
        $display("model: %0d conversions, %0d forced stage-1 and %0d forced stage-2 decisions, %0d clipped residues",
                 dut.conversions, dut.forced_decisions[1], dut.forced_decisions[2], dut.clipped_residues);
        $display("model: %0d conversions without amplification, %0d codes taken before stage 2 finished",
                 dut.missed_amplifications, dut.unfinished_searches);
        $finish;
    endtask

    // Stop a run whose codes never come
    initial begin
        wait (configured);
        #(sampling_edge((level_mode ? level_count : points + WARM_UP_CODES) + LATENCY + 8) - $realtime);
        $fatal(1, "testbench: only %0d codes by %t", taken, $realtime);
    end

endmodule
