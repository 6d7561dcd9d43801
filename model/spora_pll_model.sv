// ==============================================================================
//  spora_pll_model.sv        real-number model of the SPORA loop
// ==============================================================================

`timescale 1ns / 1fs

module spora_pll_model (
    input  logic       reference,
    input  logic       pd,
    input  logic       pump_en,
    input  logic       bw_wide,
    input  logic       preset,
    input  logic [1:0] level,
    input  logic [1:0] band,
    input  logic [2:0] div_code,
    input  logic [1:0] cp_scale,
    input  logic       lock,
    output logic       fb,
    output logic       quiet,
    output logic       wide_pulse
);

    // ==========================================================================
    //  Parameters
    // ==========================================================================

    localparam int PARAM_COUNT = 48;
    localparam int TABLE_SIZE  = 8;

    // The cascoded pumps lose their current within this distance of a rail,
    // 0.1 V outside the control window.
    localparam real HEADROOM = 0.25;

    // The PWD latches are read this long after the reference edge.
    localparam real ARM_DELAY = 1.0e-9;


    string names [0:PARAM_COUNT-1] = '{
        "f_ref", "vdd", "v_bottom", "v_middle", "v_top", "r_preset",
        "band0_c0", "band0_c1", "band0_c2", "band1_c0", "band1_c1", "band1_c2",
        "band2_c0", "band2_c1", "band2_c2", "band3_c0", "band3_c1", "band3_c2",
        "g_narrow0", "g_narrow1", "g_narrow2", "g_narrow3",
        "g_wide0", "g_wide1", "g_wide2", "g_wide3",
        "t_offset", "r_narrow", "r_wide", "c1", "c2",
        "t_reset", "t_quiet", "t_wide", "t_div", "t_offset_wide",
        "x_narrow_m200", "x_narrow_m100", "x_narrow_m50", "x_narrow_p50", "x_narrow_p100", "x_narrow_p200",
        "x_wide_m200", "x_wide_m100", "x_wide_m50", "x_wide_p50", "x_wide_p100", "x_wide_p200"
    };

    // Errors (s) of the excess table. The pump follows its small-signal line
    // between the two inner points, where the excess is zero.
    real table_errors [0:TABLE_SIZE-1] = '{-200e-12, -100e-12, -50e-12, -20e-12, 20e-12, 50e-12, 100e-12, 200e-12};

    real f_ref;
    real vdd;
    real v_bottom;
    real v_middle;
    real v_top;
    real r_preset;
    real band_c0 [0:3];
    real band_c1 [0:3];
    real band_c2 [0:3];
    real g_narrow [0:3];
    real g_wide [0:3];
    real t_offset;
    real t_offset_wide;
    real r_narrow;
    real r_wide;
    real c1;
    real c2;
    real t_reset;
    real t_quiet;
    real t_wide;
    real t_div;

    // Charge (fC, positive into the filter) that the switch to narrow mode
    // leaves on vctrl. It is optional in the parameter file and 0 without it.
    real kick_fc = 0.0;

    // charge beyond the small-signal line (s of error at the gain), by mode
    real excess_narrow [0:TABLE_SIZE-1];
    real excess_wide [0:TABLE_SIZE-1];

    // steady current that puts each mode's lock at its offset, per scale code
    real imbalance_narrow [0:3];
    real imbalance_wide [0:3];

    // ==========================================================================
    //  State
    // ==========================================================================

    bit  ready = 1'b0;
    int  assertion_failures = 0;

    // filter: total charge C2 vctrl + C1 vc1, and vctrl - vc1
    real t_last;
    real charge;
    real split;
    real phase;

    // conditions that hold until the next event
    real current;
    real resistance;
    real level_v;
    bit  presetting;
    real freq0;
    real freq1;
    real freq2;
    real tau_charge;
    real tau_split;
    real charge_final;
    real split_final;

    // PFD and PWD
    logic up;
    logic dn;
    bit   pump_on = 1'b0;
    logic wide_before = 1'b1;
    bit   resetting;
    real  up_start;
    real  dn_start;
    real  ref_edge;
    real  fb_edge;
    real  last_width;
    real  ref_period;
    real  last_ref;

    // divider
    real  next_target;
    bit   next_is_rise;
    real  period_start;
    int   ratio;

    // event bookkeeping
    int  epoch = 0;
    int  generation = 0;
    int  timer_gen = 0;
    bit  timer_is_limit;
    int  reset_serial = 0;
    int  reset_pending = 0;
    int  arm_serial = 0;
    int  arm_pending = 0;
    int  fb_pending = 0;

    // last completed PFD pair, for the testbenches
    event pair_done;
    real  pair_time;
    real  pair_error;
    real  pair_width;

    // ==========================================================================
    //  Parameter file
    // ==========================================================================

    function automatic string strip_comment(input string line);
        for (int i = 0; i < line.len(); i++)
            if (line[i] == "#") return line.substr(0, i - 1);
        return line;
    endfunction

    function automatic bit is_blank(input string line);
        byte character;
        for (int i = 0; i < line.len(); i++) begin
            character = line[i];
            if (character != " " && character != "\t" && character != "\n" && character != "\r") return 1'b0;
        end
        return 1'b1;
    endfunction

    task automatic load_params(input string path);
        int    fd;
        int    items;
        int    index;
        int    line_number;
        string line;
        string name;
        string extra;
        real   value;
        real   values [0:PARAM_COUNT-1];
        bit    seen [0:PARAM_COUNT-1];
        bit    kick_seen;

        for (int i = 0; i < PARAM_COUNT; i++) seen[i] = 1'b0;
        kick_seen = 1'b0;
        kick_fc   = 0.0;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: cannot open parameter file %s", path);

        line_number = 0;
        while ($fgets(line, fd)) begin
            line_number++;
            line = strip_comment(line);
            if (is_blank(line)) continue;
            items = $sscanf(line, "%s %f %s", name, value, extra);
            if (items != 2) $fatal(1, "model: %s line %0d not parsed: %s", path, line_number, line);
            if (name == "kick_fc") begin
                if (kick_seen) $fatal(1, "model: %s line %0d: kick_fc given twice", path, line_number);
                kick_seen = 1'b1;
                kick_fc   = value;
                continue;
            end
            index = -1;
            for (int i = 0; i < PARAM_COUNT; i++)
                if (names[i] == name) index = i;
            if (index < 0) $fatal(1, "model: %s line %0d: unknown name %s", path, line_number, name);
            if (seen[index]) $fatal(1, "model: %s line %0d: %s given twice", path, line_number, name);
            seen[index]   = 1'b1;
            values[index] = value;
        end
        $fclose(fd);

        for (int i = 0; i < PARAM_COUNT; i++)
            if (!seen[i]) $fatal(1, "model: %s has no value for %s", path, names[i]);

        f_ref    = values[0];
        vdd      = values[1];
        v_bottom = values[2];
        v_middle = values[3];
        v_top    = values[4];
        r_preset = values[5];
        for (int k = 0; k < 4; k++) begin
            band_c0[k]  = values[6 + 3 * k];
            band_c1[k]  = values[7 + 3 * k];
            band_c2[k]  = values[8 + 3 * k];
            g_narrow[k] = values[18 + k];
            g_wide[k]   = values[22 + k];
        end
        t_offset      = values[26];
        r_narrow      = values[27];
        r_wide        = values[28];
        c1            = values[29];
        c2            = values[30];
        t_reset       = values[31];
        t_quiet       = values[32];
        t_wide        = values[33];
        t_div         = values[34];
        t_offset_wide = values[35];

        // table rows at -200, -100 and -50 ps, zeros at -20 and 20 ps, then 50, 100 and 200 ps
        for (int i = 0; i < TABLE_SIZE; i++) begin
            excess_narrow[i] = 0.0;
            excess_wide[i]   = 0.0;
        end
        for (int i = 0; i < 3; i++) begin
            excess_narrow[i]     = values[36 + i];
            excess_narrow[i + 5] = values[39 + i];
            excess_wide[i]       = values[42 + i];
            excess_wide[i + 5]   = values[45 + i];
        end
        check_params();
    endtask

    // ring frequency of band k at v
    function automatic real band_freq(input int k, input real v);
        return band_c0[k] + band_c1[k] * v + band_c2[k] * v * v;
    endfunction

    // Stops on a parameter set that no circuit could give. Call it again
    // after a testbench changes a parameter.
    task automatic check_params();
        real period;
        real vertex;

        period = 1.0 / f_ref;
        if (!(f_ref > 1e6 && f_ref < 1e9)) $fatal(1, "model: f_ref = %g Hz out of range", f_ref);
        if (!(vdd > 0.5 && vdd < 3.0)) $fatal(1, "model: vdd = %g V out of range", vdd);
        if (!(v_bottom > 0.0 && v_bottom < v_middle && v_middle < v_top && v_top < vdd))
            $fatal(1, "model: preset levels %g, %g, %g V not ordered inside the supply", v_bottom, v_middle, v_top);
        if (!(r_preset > 0.0 && r_preset < 1e6)) $fatal(1, "model: r_preset = %g Ohm out of range", r_preset);
        if (!(r_wide > 0.0 && r_wide <= r_narrow && r_narrow < 1e6))
            $fatal(1, "model: r_wide = %g and r_narrow = %g Ohm", r_wide, r_narrow);
        if (!(c2 > 0.0 && c2 < c1 && c1 < 1e-9)) $fatal(1, "model: c1 = %g and c2 = %g F", c1, c2);
        if (!(t_reset > 0.0 && t_reset < t_quiet && t_quiet < t_wide && t_wide < period / 4))
            $fatal(1, "model: t_reset, t_quiet and t_wide (%g, %g, %g s) not ordered below a quarter period",
                   t_reset, t_quiet, t_wide);
        if (!(t_div >= 0.0 && t_div < period / 2)) $fatal(1, "model: t_div = %g s out of range", t_div);
        if (!(t_offset > -period / 8 && t_offset < period / 8)) $fatal(1, "model: t_offset = %g s out of range", t_offset);
        if (!(kick_fc > -1000.0 && kick_fc < 1000.0)) $fatal(1, "model: kick_fc = %g fC out of range", kick_fc);
        if (!(t_offset_wide > -period / 8 && t_offset_wide < period / 8))
            $fatal(1, "model: t_offset_wide = %g s out of range", t_offset_wide);
        for (int i = 0; i < TABLE_SIZE; i++)
            if (!(excess_narrow[i] > -period / 4 && excess_narrow[i] < period / 4 &&
                  excess_wide[i] > -period / 4 && excess_wide[i] < period / 4))
                $fatal(1, "model: pump excess at %0.0f ps out of range (narrow %g, wide %g s)",
                       table_errors[i] * 1e12, excess_narrow[i], excess_wide[i]);

        for (int k = 0; k < 4; k++) begin
            if (!(g_narrow[k] > 0.0 && g_narrow[k] < g_wide[k] && g_wide[k] < 1e-2))
                $fatal(1, "model: pump gains at scale code %0d not ordered (narrow %g, wide %g A)",
                       k, g_narrow[k], g_wide[k]);

            // positive over the supply, rising over the window
            vertex = band_c2[k] != 0.0 ? -band_c1[k] / (2.0 * band_c2[k]) : -1.0;
            if (band_freq(k, 0.0) <= 0.0 || band_freq(k, vdd) <= 0.0 ||
                (vertex > 0.0 && vertex < vdd && band_freq(k, vertex) <= 0.0))
                $fatal(1, "model: band %0d frequency not positive over the supply", k);
            if (band_c1[k] + 2.0 * band_c2[k] * v_bottom <= 0.0 || band_c1[k] + 2.0 * band_c2[k] * v_top <= 0.0)
                $fatal(1, "model: band %0d frequency does not rise over the window", k);
            if (k > 0 && (band_freq(k, v_bottom) <= band_freq(k - 1, v_bottom) ||
                          band_freq(k, v_top) <= band_freq(k - 1, v_top)))
                $fatal(1, "model: band %0d not above band %0d", k, k - 1);

            // Balance the charge of a cycle at each mode's offset, excess
            // included: the steady current flows while its side of the PFD
            // is idle.
            imbalance_narrow[k] = -(t_offset + excess_at(1'b0, t_offset)) * g_narrow[k]
                                  / (period - t_reset - t_offset / 2.0);
            imbalance_wide[k]   = -(t_offset_wide + excess_at(1'b1, t_offset_wide)) * g_wide[k]
                                  / (period - t_reset - t_offset_wide / 2.0);
        end
    endtask

    // ==========================================================================
    //  Filter and ring between events
    // ==========================================================================

    function automatic real charge_at(input real h);
        if (presetting) return charge_final + (charge - charge_final) * $exp(-h / tau_charge);
        return charge + current * h;
    endfunction

    function automatic real split_at(input real h);
        return split_final + (split - split_final) * $exp(-h / tau_split);
    endfunction

    function automatic real vctrl_at(input real h);
        return (charge_at(h) + c1 * split_at(h)) / (c1 + c2);
    endfunction

    function automatic real vctrl_integral(input real h);
        real charge_part;
        real split_part;
        if (presetting)
            charge_part = charge_final * h + (charge - charge_final) * tau_charge * decay(h / tau_charge);
        else
            charge_part = charge * h + current * h * h / 2.0;
        split_part = split_final * h + (split - split_final) * tau_split * decay(h / tau_split);
        return (charge_part + c1 * split_part) / (c1 + c2);
    endfunction

    function automatic real freq_at(input real h);
        real v;
        v = vctrl_at(h);
        return freq0 + freq1 * v + freq2 * v * v;
    endfunction

    // 1 - exp(-x), and 1 - (1 + x) exp(-x), kept accurate for small x
    function automatic real decay(input real x);
        if (x < 1e-4) return x * (1.0 - x / 2.0 * (1.0 - x / 3.0));
        return 1.0 - $exp(-x);
    endfunction

    function automatic real decay_ramp(input real x);
        if (x < 1e-3) return x * x * (0.5 - x / 3.0 * (1.0 - x / 4.0));
        return 1.0 - (1.0 + x) * $exp(-x);
    endfunction

    // Integral of vctrl squared over [0, h]. Between events vctrl is
    // a + b t + d exp(-t / tau) + e exp(-t / tau_charge), with b = 0 and e = 0
    // outside and inside the preset respectively.
    function automatic real vctrl_square_integral(input real h);
        real a;
        real b;
        real d;
        real e;
        real tau_both;
        real total;

        d = c1 * (split - split_final) / (c1 + c2);
        if (presetting) begin
            a = (charge_final + c1 * split_final) / (c1 + c2);
            b = 0.0;
            e = (charge - charge_final) / (c1 + c2);
        end else begin
            a = (charge + c1 * split_final) / (c1 + c2);
            b = current / (c1 + c2);
            e = 0.0;
        end

        total = a * a * h + a * b * h * h + b * b * h * h * h / 3.0
              + 2.0 * a * d * tau_split * decay(h / tau_split)
              + 2.0 * b * d * tau_split * tau_split * decay_ramp(h / tau_split)
              + d * d * tau_split / 2.0 * decay(2.0 * h / tau_split);
        if (presetting) begin
            tau_both = 1.0 / (1.0 / tau_split + 1.0 / tau_charge);
            total += 2.0 * a * e * tau_charge * decay(h / tau_charge)
                   + e * e * tau_charge / 2.0 * decay(2.0 * h / tau_charge)
                   + 2.0 * d * e * tau_both * decay(h / tau_both);
        end
        return total;
    endfunction

    // ring cycles gained over [0, h]
    function automatic real phase_gain(input real h);
        real gain;
        gain = freq0 * h + freq1 * vctrl_integral(h);
        if (freq2 != 0.0 && h > 0.0) gain += freq2 * vctrl_square_integral(h);
        return gain;
    endfunction

    // time until the ring gains delta cycles, or -1 if it never does
    function automatic real time_to_phase(input real delta);
        real low;
        real high;
        real h;
        real miss;
        real rate;
        real next;

        if (delta <= 0.0) return 0.0;
        rate = freq_at(0.0);
        if (freq0 == 0.0 && freq1 == 0.0 && freq2 == 0.0) return -1.0;
        low  = 0.0;
        high = delta / (rate > 1e6 ? rate : 1e6);
        while (phase_gain(high) < delta) begin
            low  = high;
            high = 2.0 * high;
            if (high > 1e-4) return -1.0;
        end

        h = high;
        for (int i = 0; i < 100; i++) begin
            miss = phase_gain(h) - delta;
            if (miss > 0.0) high = h;
            else            low  = h;
            if (miss < 1e-9 && miss > -1e-9) return h;
            rate = freq_at(h);
            next = rate > 0.0 ? h - miss / rate : -1.0;
            h = (next > low && next < high) ? next : (low + high) / 2.0;
            if (high - low < 1e-18) return h;
        end
        return h;
    endfunction

    function automatic bit beyond_limit(input real v);
        return current > 0.0 ? v > vdd - HEADROOM : v < HEADROOM;
    endfunction

    // first time in (0, span] at which vctrl reaches the pump's headroom
    // limit in the direction of the current, or -1
    function automatic real time_to_limit(input real span);
        real turn;
        real ratio_term;
        real slope;
        real swing;
        real low;
        real high;
        real middle;

        if (current == 0.0 || presetting || span <= 0.0) return -1.0;

        // vctrl = a + b t + d exp(-t / tau) has at most one turning point
        slope = current / (c1 + c2);
        swing = c1 * (split - split_final) / (c1 + c2);
        turn  = -1.0;
        if (swing != 0.0) begin
            ratio_term = slope * tau_split / swing;
            if (ratio_term > 0.0 && ratio_term < 1.0) turn = -tau_split * $ln(ratio_term);
        end

        if (turn > 0.0 && turn < span && beyond_limit(vctrl_at(turn))) high = turn;
        else if (beyond_limit(vctrl_at(span)))                         high = span;
        else                                                           return -1.0;

        low = (turn > 0.0 && turn < high) ? turn : 0.0;
        if (beyond_limit(vctrl_at(low))) low = 0.0;
        for (int i = 0; i < 60; i++) begin
            middle = (low + high) / 2.0;
            if (beyond_limit(vctrl_at(middle))) high = middle;
            else                                low  = middle;
        end
        return high;
    endfunction

    // ==========================================================================
    //  Events
    // ==========================================================================

    function automatic real now();
        return $realtime * 1e-9;
    endfunction

    function automatic real vctrl_now();
        return (charge + c1 * split) / (c1 + c2);
    endfunction

    function automatic real vc1_now();
        return (charge - c2 * split) / (c1 + c2);
    endfunction

    task automatic advance();
        real h;
        real v;
        h = now() - t_last;
        if (h <= 0.0) return;
        phase  = phase + phase_gain(h);
        charge = charge_at(h);
        split  = split_at(h);
        t_last = now();

        v = vctrl_now();
        if (v < 0.0 || v > vdd) begin
            assertion_failures++;
            $display("ASSERTION  model: vctrl at %0.4f V, outside the rails, at %0.3f ns", v, $realtime);
        end
    endtask

    // pump current, filter and ring for the present inputs
    task automatic update_conditions();
        int  scale;
        real gain;
        real imbalance;
        real v;

        scale     = (^cp_scale === 1'bx) ? 0 : int'(cp_scale);
        gain      = (bw_wide === 1'b0) ? g_narrow[scale] : g_wide[scale];
        imbalance = (bw_wide === 1'b0) ? imbalance_narrow[scale] : imbalance_wide[scale];

        // The pump path latches pump_en only while the PFD is idle, and
        // clears it at once.
        if (pump_en !== 1'b1)  pump_on = 1'b0;
        else if (!up && !dn)   pump_on = 1'b1;

        current = 0.0;
        if (pump_on) begin
            if (up)  current += gain;
            if (dn)  current -= gain;
            if (!up) current += imbalance / 2.0;
            if (!dn) current += imbalance / 2.0;
        end
        // The margin keeps an edge rounded to the time step from firing again.
        v = vctrl_now();
        if ((current > 0.0 && v >= vdd - HEADROOM - 1e-6) || (current < 0.0 && v <= HEADROOM + 1e-6)) current = 0.0;

        resistance = (bw_wide === 1'b0) ? r_narrow : r_wide;
        presetting = preset !== 1'b0;
        case (level)
            2'b00:   level_v = v_bottom;
            2'b10:   level_v = v_top;
            default: level_v = v_middle;
        endcase

        if (pd !== 1'b0 || ^band === 1'bx) begin
            freq0 = 0.0;
            freq1 = 0.0;
            freq2 = 0.0;
        end else begin
            freq0 = band_c0[band];
            freq1 = band_c1[band];
            freq2 = band_c2[band];
        end

        // The preset path charges the whole filter as one resistor would, so
        // its conductance is split between the two nodes by capacitance.
        tau_charge   = r_preset * (c1 + c2);
        tau_split    = resistance * c1 * c2 / (c1 + c2);
        if (presetting) tau_split = 1.0 / (1.0 / tau_split + 1.0 / tau_charge);
        charge_final = (c1 + c2) * level_v + current * tau_charge;
        split_final  = current * tau_split / c2;
    endtask

    task automatic predict();
        real to_phase;
        real to_limit;
        real wait_time;

        to_phase  = time_to_phase(next_target - phase);
        to_limit  = time_to_limit(to_phase > 0.0 ? to_phase : 1e-6);
        generation++;
        timer_is_limit = to_limit > 0.0 && (to_phase < 0.0 || to_limit < to_phase);
        wait_time = timer_is_limit ? to_limit : to_phase;
        if (wait_time >= 0.0) timer_gen <= #(wait_time * 1e9) generation;
    endtask

    task automatic refresh();
        advance();
        update_conditions();
        predict();
    endtask

    // ring edge that starts or ends a feedback period
    always @(timer_gen) begin
        if (ready && timer_gen == generation) begin
            advance();
            if (!timer_is_limit) begin
                if (next_is_rise) begin
                    fb_pending <= #(t_div * 1e9) 2 * epoch + 1;
                    period_start = next_target;
                    ratio        = (^div_code === 1'bx) ? 8 : 8 + int'(div_code);
                    next_target  = period_start + ratio / 2;
                end else begin
                    fb_pending <= #(t_div * 1e9) 2 * epoch;
                    next_target  = period_start + ratio;
                end
                next_is_rise = !next_is_rise;
            end
            update_conditions();
            predict();
        end
    end

    always @(fb_pending)
        if (ready && fb_pending / 2 == epoch) fb = fb_pending[0];

    // ==========================================================================
    //  PFD and PWD
    // ==========================================================================

    function automatic real excess_entry(input bit wide, input int i);
        return wide ? excess_wide[i] : excess_narrow[i];
    endfunction

    // excess (s of error) at a pair's error, held beyond the outer points
    function automatic real excess_at(input bit wide, input real error);
        if (error <= table_errors[0]) return excess_entry(wide, 0);
        for (int i = 1; i < TABLE_SIZE; i++)
            if (error <= table_errors[i])
                return excess_entry(wide, i - 1) + (excess_entry(wide, i) - excess_entry(wide, i - 1))
                       * (error - table_errors[i - 1]) / (table_errors[i] - table_errors[i - 1]);
        return excess_entry(wide, TABLE_SIZE - 1);
    endfunction

    // The charge beyond the small-signal line goes into C2 when the pulse
    // pair ends, the first moment its error is known.
    task automatic deliver_excess(input real error);
        int  scale;
        bit  wide;
        real dq;
        real v;
        scale = (^cp_scale === 1'bx) ? 0 : int'(cp_scale);
        wide  = bw_wide !== 1'b0;
        dq    = (wide ? g_wide[scale] : g_narrow[scale]) * excess_at(wide, error);
        v     = vctrl_now();
        if ((dq > 0.0 && v >= vdd - HEADROOM) || (dq < 0.0 && v <= HEADROOM)) return;
        charge += dq;
        split  += dq / c2;
    endtask

    task automatic start_reset();
        resetting = 1'b1;
        reset_serial++;
        reset_pending <= #(t_reset * 1e9) reset_serial;
    endtask

    always @(posedge reference) begin
        if (ready) begin
            advance();
            if (last_ref > 0.0) ref_period = now() - last_ref;
            last_ref = now();
            if (!resetting && !up) begin
                up       = 1'b1;
                up_start = now();
                ref_edge = now();
                if (dn) start_reset();
            end
            arm_serial++;
            arm_pending <= #(ARM_DELAY * 1e9) arm_serial;
            update_conditions();
            predict();
        end
    end

    always @(posedge fb) begin
        if (ready) begin
            advance();
            if (!resetting && !dn) begin
                dn       = 1'b1;
                dn_start = now();
                fb_edge  = now();
                if (up) start_reset();
            end
            update_conditions();
            predict();
        end
    end

    always @(reset_pending) begin
        if (ready && reset_pending == reset_serial && resetting) begin
            advance();
            last_width = now() - (up_start < dn_start ? up_start : dn_start);
            up         = 1'b0;
            dn         = 1'b0;
            resetting  = 1'b0;
            pair_time  = ref_edge;
            pair_error = fb_edge - ref_edge;
            pair_width = last_width;
            if (pump_on) deliver_excess(pair_error);
            if (lock === 1'b1 && last_width > ref_period) begin
                assertion_failures++;
                $display("ASSERTION  model: %0.3f ns pulse while locked at %0.3f ns", last_width * 1e9, $realtime);
            end
            update_conditions();
            predict();
            -> pair_done;
        end
    end

    // A pulse still running when the latches are read spans the cycle.
    always @(arm_pending) begin
        if (ready && arm_pending == arm_serial) begin
            if (up || dn) begin
                quiet      = 1'b0;
                wide_pulse = 1'b1;
            end else begin
                quiet      = last_width <= t_quiet;
                wide_pulse = last_width > t_wide;
            end
        end
    end

    // The kick lands on C2 at once, which steps vctrl by kick / C2 and
    // leaves C1 where it was. Delivered over the pump's 200 ns it would
    // disturb the phase a little less.
    task automatic mode_kick();
        real kick;
        if (wide_before === 1'b1 && bw_wide === 1'b0) begin
            kick   = kick_fc * 1e-15;
            charge = charge + kick;
            split  = split + kick / c2;
        end
        wide_before = bw_wide;
    endtask

    always @(pd, pump_en, bw_wide, preset, level, band, cp_scale)
        if (ready) begin
            advance();
            mode_kick();
            update_conditions();
            predict();
        end

    // ==========================================================================
    //  Start and state
    // ==========================================================================

    // Power-up state: filter at the middle level, PFD idle, ring at the given
    // phase in cycles of the ring.
    task automatic restart(input real start_phase);
        epoch++;
        generation++;
        ready        = 1'b1;
        t_last       = now();
        charge       = (c1 + c2) * v_middle;
        split        = 0.0;
        phase        = start_phase;
        up           = 1'b0;
        dn           = 1'b0;
        resetting    = 1'b0;
        up_start     = now();
        dn_start     = now();
        ref_edge     = now();
        fb_edge      = now();
        last_width   = 0.0;
        ref_period   = 1.0 / f_ref;
        last_ref     = -1.0;
        fb           = 1'b0;
        quiet        = 1'b0;
        wide_pulse   = 1'b0;
        wide_before  = bw_wide;
        ratio        = (^div_code === 1'bx) ? 8 : 8 + int'(div_code);
        period_start = 0.0;
        next_target  = ratio;
        next_is_rise = 1'b1;
        reset_serial++;
        arm_serial++;
        update_conditions();
        predict();
    endtask

    // Sets vctrl and the C1 voltage, idles the PFD and sets the ring's phase
    // so that fb rises at fb_time (s) if the pumps stay idle until then.
    // Call it while fb is low, more than t_div before fb_time.
    task automatic set_state(input real vctrl, input real vc1, input real fb_time);
        epoch++;
        advance();
        charge     = c2 * vctrl + c1 * vc1;
        split      = vctrl - vc1;
        up         = 1'b0;
        dn         = 1'b0;
        resetting  = 1'b0;
        fb         = 1'b0;
        last_width = 0.0;
        reset_serial++;
        update_conditions();
        ratio        = (^div_code === 1'bx) ? 8 : 8 + int'(div_code);
        next_target  = $floor(phase) + ratio;
        next_is_rise = 1'b1;
        phase        = next_target - phase_gain(fb_time - t_div - now());
        predict();
    endtask

endmodule
