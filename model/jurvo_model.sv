// Jurvo real-number model

`timescale 1ns/1ps

module jurvo_model #(
    parameter bit NOISE = 1'b1
) (
    input  real        VINP,
    input  real        VINN,
    input  logic       CLK,
    input  logic       PD,
    output logic [9:0] DOUT,
    output logic       DVALID
);

    localparam real ns = 1e-9;
    localparam int UNITS = 32;
    localparam int DUMMY = 5;
    localparam int TAIL_ENTRIES = 400;

    // Named seeds of the random draws
    localparam int SAMPLING_SEED = 52_301;
    localparam int COMPARATOR1_SEED = 52_302;
    localparam int COMPARATOR2_SEED = 52_303;
    localparam int RESIDUE_SEED = 52_304;

    // Gate delays of clkgen at tt, in ns
    // clkgen has no block run yet, so these stay tt estimates, scaled by 0.6 / 0.35
    // at 1.62 V and 0.25 / 0.35 at 1.98 V, one flip-flop's clock to Q at each supply.
    localparam real PHASE_BUFFER = 0.10;
    localparam real TRACK_DELAY = 0.60;
    localparam real NONOVERLAP = 0.25;

    // Parameter file
    real vdd, vrefp, vrefn, vcm;
    real cdac1_p [0:UNITS-1];
    real cdac1_n [0:UNITS-1];
    real cdac2_p [0:UNITS-1];
    real cdac2_n [0:UNITS-1];
    real cdac1_top_parasitic, cdac2_top_parasitic;
    real sample_tau;
    real sample_noise;    // kT/C: an estimate
    real comp_offset1, comp_offset2;
    real comp_noise;      // from .noise or a transient: an estimate for a clocked circuit
    real comp_delay, comp_regeneration_tau, guard_delay;
    real start_delay, settle_delay, ready_delay, ready_width;
    real res_gain, res_offset, res_slew, res_tau, res_delay, res_swing;
    real res_tail_step;
    real az_noise, res_noise;    // from .noise: estimates for a clocked circuit
    real res_tail [0:TAIL_ENTRIES-1];
    int tail_entries;
    real ref_tau, ref_kick;
    string corner, sample;
    bit loaded = 1'b0;

    // Derived figures
    real group1_p [0:5];
    real group1_n [0:5];
    real group2_p [0:5];
    real group2_n [0:5];
    real total1_p, total1_n, total2_p, total2_n;
    real unit_ratio;
    real logic_sp, logic_ampreq, logic_go1, logic_go2, logic_search1, logic_search2, logic_code;
    real gate_scale;

    // Statistics for the bench
    real shortest_amplification = 1.0;
    real longest_search = 0.0;
    real longest_search2 = 0.0;
    int forced_decisions [1:2];
    int clipped_residues = 0;
    int conversions = 0;
    int missed_amplifications = 0;
    int unfinished_searches = 0;

    // Parameter file reader

    localparam int MAX_ENTRIES = 400;
    string entry_name [0:MAX_ENTRIES-1];
    string entry_text [0:MAX_ENTRIES-1];
    int entry_line [0:MAX_ENTRIES-1];
    bit entry_used [0:MAX_ENTRIES-1];
    int entry_count = 0;
    string parameter_path;

    // Icarus reads "\r" as a plain r, so white space is matched by code
    function automatic bit is_space(input byte character);
        return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
    endfunction

    function automatic string trimmed(input string text);
        int first, last;
        first = 0;
        last = text.len() - 1;
        while (first <= last && is_space(text[first]))
            first++;
        while (last >= first && is_space(text[last]))
            last--;
        if (last < first)
            return "";
        return text.substr(first, last);
    endfunction

    function automatic bit is_number(input string text);
        int index, digits;
        index = 0;
        digits = 0;
        if (index < text.len() && (text[index] == "+" || text[index] == "-"))
            index++;
        while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
            index++;
            digits++;
        end
        if (index < text.len() && text[index] == ".") begin
            index++;
            while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
                index++;
                digits++;
            end
        end
        if (digits == 0)
            return 1'b0;
        if (index < text.len() && (text[index] == "e" || text[index] == "E")) begin
            index++;
            if (index < text.len() && (text[index] == "+" || text[index] == "-"))
                index++;
            digits = 0;
            while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
                index++;
                digits++;
            end
            if (digits == 0)
                return 1'b0;
        end
        return index == text.len();
    endfunction

    task automatic read_entries(input string path);
        int handle, length, line_number, split, index;
        string line, name, text;
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "model parameters: cannot open %s", path);
        line_number = 0;
        while (!$feof(handle)) begin
            line = "";
            length = $fgets(line, handle);
            if (length == 0)
                break;
            line_number++;

            // Strip the comment
            for (index = 0; index < line.len(); index++)
                if (line[index] == "#") begin
                    if (index == 0)
                        line = "";
                    else
                        line = line.substr(0, index - 1);
                    break;
                end
            line = trimmed(line);
            if (line.len() == 0)
                continue;

            // Split at the equals sign
            split = -1;
            for (index = 0; index < line.len(); index++)
                if (line[index] == "=") begin
                    split = index;
                    break;
                end
            if (split <= 0 || split == line.len() - 1)
                $fatal(1, "model parameters: %s line %0d is not 'name = value': %s", path, line_number, line);
            name = trimmed(line.substr(0, split - 1));
            text = trimmed(line.substr(split + 1, line.len() - 1));
            if (name.len() == 0 || text.len() == 0)
                $fatal(1, "model parameters: %s line %0d is not 'name = value': %s", path, line_number, line);
            for (index = 0; index < text.len(); index++)
                if (is_space(text[index]) || text[index] == "=")
                    $fatal(1, "model parameters: %s line %0d: %s has more than one value: %s", path, line_number, name, text);

            // Keep the entry, once
            for (index = 0; index < entry_count; index++)
                if (entry_name[index] == name)
                    $fatal(1, "model parameters: %s line %0d repeats %s (first on line %0d)", path, line_number, name, entry_line[index]);
            if (entry_count == MAX_ENTRIES)
                $fatal(1, "model parameters: %s has more than %0d entries", path, MAX_ENTRIES);
            entry_name[entry_count] = name;
            entry_text[entry_count] = text;
            entry_line[entry_count] = line_number;
            entry_used[entry_count] = 1'b0;
            entry_count++;
        end
        $fclose(handle);
    endtask

    function automatic bit has_entry(input string name);
        for (int index = 0; index < entry_count; index++)
            if (entry_name[index] == name)
                return 1'b1;
        return 1'b0;
    endfunction

    function automatic string text_of(input string name);
        for (int index = 0; index < entry_count; index++)
            if (entry_name[index] == name) begin
                entry_used[index] = 1'b1;
                return entry_text[index];
            end
        $fatal(1, "model parameters: %s is missing from %s", name, parameter_path);
        return "";
    endfunction

    function automatic real number(input string name);
        string text;
        text = text_of(name);
        if (!is_number(text))
            $fatal(1, "model parameters: %s = %s is not a number", name, text);
        return text.atoreal();
    endfunction

    function automatic real positive(input string name);
        real value;
        value = number(name);
        if (!(value > 0.0))
            $fatal(1, "model parameters: %s = %g must be positive", name, value);
        return value;
    endfunction

    function automatic real not_negative(input string name);
        real value;
        value = number(name);
        if (!(value >= 0.0))
            $fatal(1, "model parameters: %s = %g must not be negative", name, value);
        return value;
    endfunction

    // Group of a unit: 0 to 4 for bits 0 to 4, DUMMY for the dummy
    function automatic int group_of(input int unit);
        if (unit < 16) return 4;
        if (unit < 24) return 3;
        if (unit < 28) return 2;
        if (unit < 30) return 1;
        if (unit < 31) return 0;
        return DUMMY;
    endfunction

    task automatic load_parameters(input string path);
        parameter_path = path;
        read_entries(path);

        corner = text_of("corner");
        sample = text_of("sample");
        vdd = positive("vdd");
        vrefp = number("vrefp");
        vrefn = number("vrefn");
        vcm = number("vcm");
        for (int unit = 0; unit < UNITS; unit++) begin
            cdac1_p[unit] = positive($sformatf("cdac1_p_%02d", unit));
            cdac1_n[unit] = positive($sformatf("cdac1_n_%02d", unit));
        end
        cdac1_top_parasitic = not_negative("cdac1_top_parasitic");
        for (int unit = 0; unit < UNITS; unit++) begin
            cdac2_p[unit] = positive($sformatf("cdac2_p_%02d", unit));
            cdac2_n[unit] = positive($sformatf("cdac2_n_%02d", unit));
        end
        cdac2_top_parasitic = not_negative("cdac2_top_parasitic");
        sample_tau = not_negative("sample_tau");
        sample_noise = not_negative("sample_noise");
        comp_offset1 = number("comp_offset1");
        comp_offset2 = number("comp_offset2");
        comp_noise = not_negative("comp_noise");
        comp_delay = positive("comp_delay");
        comp_regeneration_tau = not_negative("comp_regeneration_tau");
        start_delay = positive("start_delay");
        settle_delay = positive("settle_delay");
        ready_delay = positive("ready_delay");
        ready_width = positive("ready_width");
        guard_delay = positive("guard_delay");
        res_gain = positive("res_gain");
        res_offset = number("res_offset");
        res_slew = positive("res_slew");
        res_tau = not_negative("res_tau");
        res_tail_step = positive("res_tail_step");
        tail_entries = 0;
        while (tail_entries < TAIL_ENTRIES && has_entry($sformatf("res_tail_%03d", tail_entries))) begin
            res_tail[tail_entries] = number($sformatf("res_tail_%03d", tail_entries));
            tail_entries++;
        end
        if (tail_entries < 2)
            $fatal(1, "model parameters: res_tail_000 and res_tail_001 are needed, %0d res_tail entries found", tail_entries);
        if (has_entry($sformatf("res_tail_%03d", TAIL_ENTRIES)))
            $fatal(1, "model parameters: more than %0d res_tail entries, the model holds %0d", TAIL_ENTRIES, TAIL_ENTRIES);
        res_delay = not_negative("res_delay");
        res_swing = positive("res_swing");
        az_noise = not_negative("az_noise");
        res_noise = not_negative("res_noise");
        ref_tau = not_negative("ref_tau");
        ref_kick = not_negative("ref_kick");
        logic_sp = positive("logic_sp");
        logic_ampreq = positive("logic_ampreq");
        logic_go1 = positive("logic_go1");
        logic_go2 = positive("logic_go2");
        logic_search1 = positive("logic_search1");
        logic_search2 = positive("logic_search2");
        logic_code = positive("logic_code");

        for (int index = 0; index < entry_count; index++)
            if (!entry_used[index])
                $fatal(1, "model parameters: %s line %0d: unknown name %s", path, entry_line[index], entry_name[index]);
        if (!(vrefp > vcm && vcm > vrefn))
            $fatal(1, "model parameters: vrefp, vcm and vrefn must fall in that order");
        if (!(ready_delay + ready_width < settle_delay))
            $fatal(1, "model parameters: ready_delay + ready_width must be shorter than settle_delay");

        // Group capacitances
        for (int group = 0; group <= DUMMY; group++) begin
            group1_p[group] = 0.0;
            group1_n[group] = 0.0;
            group2_p[group] = 0.0;
            group2_n[group] = 0.0;
        end
        for (int unit = 0; unit < UNITS; unit++) begin
            group1_p[group_of(unit)] += cdac1_p[unit];
            group1_n[group_of(unit)] += cdac1_n[unit];
            group2_p[group_of(unit)] += cdac2_p[unit];
            group2_n[group_of(unit)] += cdac2_n[unit];
        end
        total1_p = 0.0;
        total1_n = 0.0;
        total2_p = 0.0;
        total2_n = 0.0;
        for (int group = 0; group <= DUMMY; group++) begin
            total1_p += group1_p[group];
            total1_n += group1_n[group];
            total2_p += group2_p[group];
            total2_n += group2_n[group];
        end
        unit_ratio = (total2_p + total2_n) / (total1_p + total1_n);

        gate_scale = vdd < 1.7 ? 0.6 / 0.35 : (vdd > 1.9 ? 0.25 / 0.35 : 1.0);
        loaded = 1'b1;
    endtask

    initial begin
        if (!$value$plusargs("params=%s", parameter_path))
            $fatal(1, "model parameters: give the parameter file as +params=FILE");
        load_parameters(parameter_path);
        if (NOISE)
            $display("model: %s, corner %s, sample %s, noise on", parameter_path, corner, sample);
        else
            $display("model: %s, corner %s, sample %s, noise off", parameter_path, corner, sample);
    end

    // Random draws

    integer sampling_seed = SAMPLING_SEED;
    integer comparator1_seed = COMPARATOR1_SEED;
    integer comparator2_seed = COMPARATOR2_SEED;
    integer residue_seed = RESIDUE_SEED;

    function automatic real gaussian(input int stream);
        integer first, second;
        real u1, u2;
        case (stream)
            0: begin first = $random(sampling_seed); second = $random(sampling_seed); end
            1: begin first = $random(comparator1_seed); second = $random(comparator1_seed); end
            3: begin first = $random(residue_seed); second = $random(residue_seed); end
            default: begin first = $random(comparator2_seed); second = $random(comparator2_seed); end
        endcase
        u1 = ($unsigned(first) + 0.5) / 4294967296.0;
        u2 = ($unsigned(second) + 0.5) / 4294967296.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.141592653589793 * u2);
    endfunction

    // Conversion logic, with the routed delay of each group of outputs

    logic       ready1, ready2;
    logic       q1 = 1'b0, q2 = 1'b0;
    logic       sp_logic, ampreq_logic, go1_logic, go2_logic, dvalid_logic;
    logic [4:0] up1_logic, dn1_logic, up2_logic, dn2_logic;
    logic [9:0] dout_logic;
    logic       sp, ampreq, go1, go2;
    logic [4:0] up1, dn1, up2, dn2;

    jurvo_ctrl ctrl (
        .PD     (PD),
        .CLKI   (CLK),
        .READY1 (ready1),
        .Q1     (q1),
        .READY2 (ready2),
        .Q2     (q2),
        .SP     (sp_logic),
        .AMPREQ (ampreq_logic),
        .GO1    (go1_logic),
        .GO2    (go2_logic),
        .UP1    (up1_logic),
        .DN1    (dn1_logic),
        .UP2    (up2_logic),
        .DN2    (dn2_logic),
        .DOUT   (dout_logic),
        .DVALID (dvalid_logic)
    );

    always @(sp_logic) sp <= #(logic_sp / ns) sp_logic;
    always @(ampreq_logic) ampreq <= #(logic_ampreq / ns) ampreq_logic;
    always @(go1_logic) go1 <= #(logic_go1 / ns) go1_logic;
    always @(go2_logic) go2 <= #(logic_go2 / ns) go2_logic;
    always @(up1_logic) up1 <= #(logic_search1 / ns) up1_logic;
    always @(dn1_logic) dn1 <= #(logic_search1 / ns) dn1_logic;
    always @(up2_logic) up2 <= #(logic_search2 / ns) up2_logic;
    always @(dn2_logic) dn2 <= #(logic_search2 / ns) dn2_logic;
    always @(dout_logic) DOUT <= #(logic_code / ns) dout_logic;
    always @(dvalid_logic) DVALID <= #(logic_code / ns) dvalid_logic;

    // Clock generator phases
    // Each delayed copy is a transport delay, so a phase is an AND or OR of
    // a signal and its delayed copy, as the schematic builds it.

    logic track_raw, track, boot_pre, hold_pre, amp_raw, amp_held, track2_pre, hold2_pre;
    logic track_late = 1'b0, track_held = 1'b0, boot_late = 1'b0, hold_late_phase = 1'b0;
    logic amp_held_late = 1'b0, track2_late = 1'b0, hold2_late_phase = 1'b0;
    logic top1 = 1'b0, boot = 1'b0, hold1 = 1'b0, top2 = 1'b0, amp = 1'b0, hold2 = 1'b0;

    assign track_raw = sp & ~CLK & ~PD;
    always @(track_raw) track_late <= #(TRACK_DELAY * gate_scale) track_raw;
    assign track = track_raw & track_late;
    always @(track) top1 <= #(PHASE_BUFFER * gate_scale) track;

    // Stage-1 bottom plates: BOOT and HOLD1 never overlap
    always @(track) track_held <= #(NONOVERLAP * gate_scale) track;
    assign boot_pre = (track | track_held) & ~hold_late_phase;
    assign hold_pre = ~(track | track_held) & ~boot_late;
    always @(boot_pre) boot_late <= #(NONOVERLAP * gate_scale) boot_pre;
    always @(hold_pre) hold_late_phase <= #(NONOVERLAP * gate_scale) hold_pre;
    always @(boot_pre) boot <= #(PHASE_BUFFER * gate_scale) boot_pre;
    always @(hold_pre or PD) hold1 <= #(PHASE_BUFFER * gate_scale) hold_pre & ~PD;

    // Amplification from AMPREQ to the CLK fall
    assign amp_raw = ampreq & ~track_raw & ~PD;
    always @(amp_raw) top2 <= #(PHASE_BUFFER * gate_scale) amp_raw;
    always @(amp_raw) amp_held_late <= #(NONOVERLAP * gate_scale) amp_raw;
    assign amp_held = amp_raw | amp_held_late;
    assign track2_pre = amp_held & ~hold2_late_phase;
    assign hold2_pre = ~amp_held & ~track2_late;
    always @(track2_pre) track2_late <= #(NONOVERLAP * gate_scale) track2_pre;
    always @(hold2_pre) hold2_late_phase <= #(NONOVERLAP * gate_scale) hold2_pre;
    always @(track2_pre) amp <= #(PHASE_BUFFER * gate_scale) track2_pre;
    always @(hold2_pre or PD) hold2 <= #(PHASE_BUFFER * gate_scale) hold2_pre & ~PD;

    // References
    // ref_kick is the dip of VREFP - VREFN for each unit switched on each side,
    // so each reference takes half of it. The disturbance decays with ref_tau.

    real vrefp_error = 0.0, vrefn_error = 0.0, kick_time = 0.0;
    real vrefp_now, vrefn_now;

    function automatic void update_references();
        real now, fraction;
        now = $realtime * ns;
        fraction = ref_tau > 0.0 ? $exp(-(now - kick_time) / ref_tau) : 0.0;
        vrefp_error *= fraction;
        vrefn_error *= fraction;
        kick_time = now;
        vrefp_now = vrefp + vrefp_error;
        vrefn_now = vrefn + vrefn_error;
    endfunction

    // Capacitor DACs with merged-capacitor switching from VCM
    // While HOLD is high, group k of side P sits on VREFP for UP[k], on VREFN
    // for DN[k] and on VCM otherwise; side N is mirrored. Each side is kept as
    // its capacitance on VREFP (high) and on VREFN (low).

    real high1_p = 0.0, low1_p = 0.0, high1_n = 0.0, low1_n = 0.0;
    real high2_p = 0.0, low2_p = 0.0, high2_n = 0.0, low2_n = 0.0;
    logic [4:0] up1_seen = 5'b0, dn1_seen = 5'b0, up2_seen = 5'b0, dn2_seen = 5'b0;

    // A newly set group of bit k moves 2^k units of each side, one side onto each reference
    always @(up1 or dn1) begin
        logic [4:0] switched;
        update_references();
        switched = ((up1 & ~up1_seen) | (dn1 & ~dn1_seen)) & {5{hold1 === 1'b1}};
        vrefp_error -= ref_kick / 2.0 * real'(switched);
        vrefn_error += ref_kick / 2.0 * real'(switched);
        up1_seen = up1;
        dn1_seen = dn1;
        high1_p = 0.0;
        low1_p = 0.0;
        high1_n = 0.0;
        low1_n = 0.0;
        for (int group = 0; group < DUMMY; group++) begin
            if (up1[group] === 1'b1) begin
                high1_p += group1_p[group];
                low1_n += group1_n[group];
            end else if (dn1[group] === 1'b1) begin
                low1_p += group1_p[group];
                high1_n += group1_n[group];
            end
        end
    end

    // cdac2's units draw charge in proportion to their size
    always @(up2 or dn2) begin
        logic [4:0] switched;
        update_references();
        switched = ((up2 & ~up2_seen) | (dn2 & ~dn2_seen)) & {5{hold2 === 1'b1}};
        vrefp_error -= ref_kick / 2.0 * unit_ratio * real'(switched);
        vrefn_error += ref_kick / 2.0 * unit_ratio * real'(switched);
        up2_seen = up2;
        dn2_seen = dn2;
        high2_p = 0.0;
        low2_p = 0.0;
        high2_n = 0.0;
        low2_n = 0.0;
        for (int group = 0; group < DUMMY; group++) begin
            if (up2[group] === 1'b1) begin
                high2_p += group2_p[group];
                low2_n += group2_n[group];
            end else if (dn2[group] === 1'b1) begin
                low2_p += group2_p[group];
                high2_n += group2_n[group];
            end
        end
    end

    // Top plates from their charge, as sum(C (Vtop - Vbottom)) + Cp Vtop
    real charge1_p = 0.0, charge1_n = 0.0, charge2_p = 0.0, charge2_n = 0.0;
    real top1_p, top1_n, top2_p, top2_n;

    function automatic void update_top_plates1();
        update_references();
        top1_p = (charge1_p + high1_p * vrefp_now + low1_p * vrefn_now + (total1_p - high1_p - low1_p) * vcm)
                 / (total1_p + cdac1_top_parasitic);
        top1_n = (charge1_n + high1_n * vrefp_now + low1_n * vrefn_now + (total1_n - high1_n - low1_n) * vcm)
                 / (total1_n + cdac1_top_parasitic);
    endfunction

    function automatic void update_top_plates2();
        update_references();
        top2_p = (charge2_p + high2_p * vrefp_now + low2_p * vrefn_now + (total2_p - high2_p - low2_p) * vcm)
                 / (total2_p + cdac2_top_parasitic);
        top2_n = (charge2_n + high2_n * vrefp_now + low2_n * vrefn_now + (total2_n - high2_n - low2_n) * vcm)
                 / (total2_n + cdac2_top_parasitic);
    endfunction

    // Bottom-plate sampling
    // Each unit's voltage settles from its state before tracking towards the
    // input with sample_tau. The input-driven part is the same for every unit
    // of a side, so one first-order state a side carries it, and the units'
    // starting voltages enter only as their charge.

    real track_p = 0.0, track_n = 0.0;
    real input_p = 0.0, input_n = 0.0;
    real track_update = 0.0, track_start = 0.0;
    real memory_p = 0.0, memory_n = 0.0;
    bit tracking = 1'b0;

    function automatic void advance_tracking();
        real now, fraction;
        now = $realtime * ns;
        fraction = sample_tau > 0.0 ? $exp(-(now - track_update) / sample_tau) : 0.0;
        track_p = input_p + (track_p - input_p) * fraction;
        track_n = input_n + (track_n - input_n) * fraction;
        track_update = now;
    endfunction

    // Charge the bottom plates hold against VCM when HOLD1 falls
    always @(negedge hold1)
        if (loaded) begin
            update_references();
            memory_p = high1_p * (vrefp_now - vcm) + low1_p * (vrefn_now - vcm);
            memory_n = high1_n * (vrefp_now - vcm) + low1_n * (vrefn_now - vcm);
        end

    // Track from BOOT's rise, with the top plates already at VCM
    always @(posedge boot) begin
        tracking = 1'b1;
        track_start = $realtime * ns;
        track_update = track_start;
        track_p = 0.0;
        track_n = 0.0;
        input_p = VINP - vcm;
        input_n = VINN - vcm;
    end

    always @(negedge boot)
        tracking = 1'b0;

    always @(VINP or VINN)
        if (tracking) begin
            advance_tracking();
            input_p = VINP - vcm;
            input_n = VINN - vcm;
        end

    // Sampling edge: the top plates open and freeze their charge
    real sampling_time = 0.0;
    real auto_zero_error = 0.0;

    always @(negedge top1)
        if (tracking) begin
            real memory, noise_p, noise_n;
            advance_tracking();
            memory = sample_tau > 0.0 ? $exp(-($realtime * ns - track_start) / sample_tau) : 0.0;

            // Add the sampling kT/C, input-referred
            noise_p = 0.0;
            noise_n = 0.0;
            if (NOISE) begin
                noise_p = gaussian(0) * sample_noise / $sqrt(2.0);
                noise_n = gaussian(0) * sample_noise / $sqrt(2.0);
            end
            charge1_p = cdac1_top_parasitic * vcm - total1_p * (track_p + noise_p) - memory * memory_p;
            charge1_n = cdac1_top_parasitic * vcm - total1_n * (track_n + noise_n) - memory * memory_n;

            // Hold the auto-zero kT/C, input-referred, as AZ opens with TOP1
            auto_zero_error = NOISE ? az_noise * gaussian(3) : 0.0;
            sampling_time = $realtime * ns;
            conversions++;
        end

    // Residue stage
    // The summing-node charge that Cf takes, over Ctot, is the residue
    // Vin - Vdac of each side. The output starts from VCM, waits res_delay,
    // slews, and then settles exponentially, with the tail table on top.
    // The auto-zero kT/C adds to the residue like res_offset, and the stage's
    // own noise to the output that cdac2 holds.

    real amplification_start = 0.0;
    bit amplifying = 1'b0;
    real residue_output = 0.0;

    function automatic real residue();
        real sum_p, sum_n;
        update_references();
        sum_p = cdac1_top_parasitic * vcm - charge1_p + high1_p * (vcm - vrefp_now) + low1_p * (vcm - vrefn_now);
        sum_n = cdac1_top_parasitic * vcm - charge1_n + high1_n * (vcm - vrefp_now) + low1_n * (vcm - vrefn_now);
        return sum_p / total1_p - sum_n / total1_n;
    endfunction

    function automatic real settled(input real target, input real elapsed);
        real magnitude, direction, knee, slewing, error, after, share;
        int index;
        if (elapsed <= res_delay)
            return 0.0;
        elapsed -= res_delay;
        magnitude = target < 0.0 ? -target : target;
        direction = target < 0.0 ? -1.0 : 1.0;

        // The main pole starts where its slope equals the slew rate
        knee = res_slew * res_tau;
        if (magnitude <= knee) begin
            error = $exp(-elapsed / res_tau);
        end else begin
            slewing = (magnitude - knee) / res_slew;
            if (elapsed <= slewing)
                return direction * res_slew * elapsed;
            error = res_tau > 0.0 ? knee / magnitude * $exp(-(elapsed - slewing) / res_tau) : 0.0;
        end

        // Interpolate the tail table, timed from where the slew alone would
        // reach 80 % of the target as in the characterisation; nothing outside it
        after = (elapsed - 0.8 * magnitude / res_slew) / res_tail_step;
        index = $rtoi(after);
        if (after >= 0.0 && index < tail_entries - 1) begin
            share = after - index;
            error += (1.0 - share) * res_tail[index] + share * res_tail[index + 1];
        end
        return target * (1.0 - error);
    endfunction

    // Count conversions that got no amplification, and stage-2 searches
    // that had not made their sixth decision when the logic took the code
    bit amplified = 1'b0;

    always @(posedge top1) begin
        if (conversions > 0 && !amplified)
            missed_amplifications++;
        amplified = 1'b0;
    end

    always @(negedge CLK)
        if (sp_logic === 1'b0 && conversions > 2 && ctrl.done2 !== 1'b1)
            unfinished_searches++;

    real stage2_start = 0.0;

    always @(posedge ctrl.done2)
        if ($realtime * ns - stage2_start > longest_search2)
            longest_search2 = $realtime * ns - stage2_start;

    always @(posedge amp) begin
        amplification_start = $realtime * ns;
        amplifying = 1'b1;
        amplified = 1'b1;
        if (amplification_start - sampling_time > longest_search)
            longest_search = amplification_start - sampling_time;
    end

    always @(negedge amp)
        if ($realtime * ns - amplification_start < shortest_amplification)
            shortest_amplification = $realtime * ns - amplification_start;

    // Stage-2 sampling edge: cdac2's top plates open on the settled output
    always @(negedge top2) begin
        real target, output_p, output_n;
        residue_output = 0.0;
        if (amplifying) begin
            target = res_gain * (residue() + res_offset + auto_zero_error);
            if (target > res_swing || target < -res_swing) begin
                clipped_residues++;
                target = target > 0.0 ? res_swing : -res_swing;
            end
            residue_output = settled(target, $realtime * ns - amplification_start);

            // Add the stage's own noise that cdac2 holds, input-referred
            if (NOISE)
                residue_output += res_gain * res_noise * gaussian(3);
        end
        amplifying = 1'b0;
        stage2_start = $realtime * ns;
        output_p = vcm + residue_output / 2.0;
        output_n = vcm - residue_output / 2.0;
        charge2_p = cdac2_top_parasitic * vcm + total2_p * (vcm - output_p);
        charge2_n = cdac2_top_parasitic * vcm + total2_n * (vcm - output_n);
    end

    // Comparators, ready cells and sartimers
    // A decision takes comp_delay at 1 mV and comp_regeneration_tau longer per
    // e-fold drop of the input; the guard forces OUTN (Q low) at guard_delay.
    // settle_delay runs from the decision to the next clock and already holds
    // the ready detector and the reset, so READY's rise and fall are placed
    // inside it and add nothing to the cycle.

    logic [1:2] clock_enable, hold_seen, ready, comparator_clock;
    int disables [1:2];

    assign clock_enable = {go1 === 1'b1, go2 === 1'b1};
    always @(hold1) hold_seen[1] = hold1;
    always @(hold2) hold_seen[2] = hold2;
    assign ready1 = ready[1];
    assign ready2 = ready[2];

    function automatic real comparator_input(input int stage);
        real difference;
        // The comparator inputs are crossed: Q is high when Vin lies above the DAC level.
        // INP is the N top plate, and comp_offset is the trip point V(INP) - V(INN).
        if (stage == 1) begin
            update_top_plates1();
            difference = top1_n - top1_p - comp_offset1;
            // comp_noise comes from .noise or a transient, an estimate for a clocked circuit
            if (NOISE)
                difference += comp_noise * gaussian(1);
        end else begin
            update_top_plates2();
            difference = top2_n - top2_p - comp_offset2;
            if (NOISE)
                difference += comp_noise * gaussian(2);
        end
        return difference;
    endfunction

    function automatic real decision_time(input real difference);
        real magnitude, delay;
        magnitude = difference < 0.0 ? -difference : difference;
        if (magnitude == 0.0)
            return guard_delay;
        delay = comp_delay + comp_regeneration_tau * $ln(1e-3 / magnitude);

        // Floor the log law at half of comp_delay, which stands in for the
        // latch's integration time on a large input
        if (delay < comp_delay / 2.0)
            delay = comp_delay / 2.0;
        return delay < guard_delay ? delay : guard_delay;
    endfunction

    initial begin
        ready = 2'b00;
        comparator_clock = 2'b00;
        hold_seen = 2'b00;
        disables[1] = 0;
        disables[2] = 0;
        forced_decisions[1] = 0;
        forced_decisions[2] = 0;
    end

    for (genvar stage = 1; stage <= 2; stage++) begin : search
        always @(negedge clock_enable[stage] or negedge hold_seen[stage])
            disables[stage]++;

        initial forever begin : timer
            int mark;
            real difference, delay;
            bit forced;

            // First clock, start_delay after GO and HOLD
            wait (clock_enable[stage] && hold_seen[stage] && !ready[stage]);
            mark = disables[stage];
            #(start_delay / ns);

            // Decide until GO or HOLD falls
            while (disables[stage] == mark && clock_enable[stage] && hold_seen[stage]) begin
                comparator_clock[stage] = 1'b1;
                difference = comparator_input(stage);
                delay = decision_time(difference);
                forced = delay >= guard_delay;
                #(delay / ns);
                if (disables[stage] != mark) begin
                    comparator_clock[stage] = 1'b0;
                    break;
                end
                if (forced)
                    forced_decisions[stage]++;
                if (stage == 1)
                    q1 = !forced && difference > 0.0;
                else
                    q2 = !forced && difference > 0.0;

                // Raise and clear READY, then wait for the next clock
                #(ready_delay / ns);
                ready[stage] = 1'b1;
                comparator_clock[stage] = 1'b0;
                #(ready_width / ns);
                ready[stage] = 1'b0;
                #((settle_delay - ready_delay - ready_width) / ns);
            end
        end
    end

endmodule
