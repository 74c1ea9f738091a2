// Real-number model of period-latch from START to the Pierce core's steady state.
//
// The crystal is integrated in real time, as its motional branch with C0 and the pin
// capacitances, through the START step, the ringing and the injection. Between source changes
// the circuit is linear with constant sources, so each step applies the exact transfer matrix
// exp(A dt). The Pierce phase then follows the envelope, which moves with (R_neg - Rm) / (2 Lm).

`timescale 1ns/1ps

module period_latch_model;

    // Schedule and taps, copied from rtl/sequencer.sv
    localparam int STAGE1_TAPS  = 20;
    localparam int STAGE2_TAPS  = 24;
    localparam int STAGE3_TAPS  = 32;
    localparam int DRIVE_CYCLES = 100;
    localparam int PIERCE_LEAD  = 10;
    localparam int BLANK_EDGES  = 4;
    localparam int DECODE1_EDGE = BLANK_EDGES + 3;
    localparam int DECODE2_EDGE = BLANK_EDGES + 5;
    localparam int RISE_EDGE    = BLANK_EDGES + 7;
    localparam int CLOSE_EDGE   = BLANK_EDGES + 8;
    localparam int LAST_EDGE    = BLANK_EDGES + 9;

    // CLK_REF edges that launch and sample each stage
    // An enable set on one rising edge acts on the next, so stage 1 is launched on the edge
    // after BLANK_EDGES and decoded two edges later. The falling stage-3 launch is timed by
    // falling CLK_REF edges, each taken as the first falling edge after a rising one.
    localparam int STAGE1_LAUNCH = BLANK_EDGES + 1;
    localparam int STAGE2_LAUNCH = DECODE1_EDGE;
    localparam int RISE_LAUNCH   = DECODE2_EDGE;
    localparam int FALL_LAUNCH   = DECODE2_EDGE + 1;

    localparam real PI = 3.14159265358979;

    // State vector of the crystal and its pins
    // W is the voltage on Cm scaled by sqrt(Cm / Lm), so that it is in amperes like the motional
    // current and the transfer matrix stays balanced. Q_XI and Q_XO count the charge each pin's
    // source has delivered. The sources themselves are states with zero slope.
    localparam int IM    = 0;
    localparam int W     = 1;
    localparam int V_XI  = 2;
    localparam int V_XO  = 3;
    localparam int Q_XI  = 4;
    localparam int Q_XO  = 5;
    localparam int SRC_XI = 6;
    localparam int SRC_XO = 7;
    localparam int N     = 8;

    localparam int MAX_EDGES = 32;

    // Parameters
    real lm, cm, rm, c0, cpin, cload, vdd, vstep;
    real tia_delay, tia_jitter, tia_hold, rtia, rstep;
    integer seed, noiseless;
    real d1_rise, d1_fall, d2_rise, d2_fall, d3_rise, d3_fall, t_launch, closure_error;
    real t_hand2, t_hand3;
    integer fit_k1, fit_k2, fit_c3_rise, fit_c3_fall;
    real force_error_ppm;
    bit  forced;
    real vdrv, rdrv;
    integer pierce;
    real im_ss, rm_bench, trip_frac, tau_filter, tau_bias;
    real rneg_run[0:3], rneg_start[0:3];
    real i_tia, i_line, i_pierce_start, i_pierce_run, i_clkout, i_idle;
    integer max_cycles;
    string trace_name;
    integer trace_file;

    function automatic real arg_real(input string name, input real fallback);
        real value;
        if ($value$plusargs({name, "=%g"}, value))
            return value;
        return fallback;
    endfunction

    function automatic integer arg_int(input string name, input integer fallback);
        integer value;
        if ($value$plusargs({name, "=%d"}, value))
            return value;
        return fallback;
    endfunction

    task automatic read_parameters;
        // Crystal and pins
        lm    = arg_real("lm", 25.3e-3);
        cm    = arg_real("cm", 10e-15);
        rm    = arg_real("rm", 100);
        c0    = arg_real("c0", 5e-12);
        cpin  = arg_real("cpin", 3e-12);
        cload = arg_real("cload", 20e-12);
        vdd   = arg_real("vdd", 1.2);
        vstep = arg_real("vstep", 1.6);

        // TIA
        tia_delay  = arg_real("tia_delay", 5e-9);
        tia_jitter = arg_real("tia_jitter", 69e-12);
        tia_hold   = arg_real("tia_hold", 41e-9);
        rtia       = arg_real("rtia", 50);
        rstep      = arg_real("rstep", 100);
        seed       = arg_int("seed", 1);
        noiseless  = arg_int("noiseless", 0);

        // Delay line
        d1_rise       = arg_real("d1_rise", 7.71e-9);
        d1_fall       = arg_real("d1_fall", 7.80e-9);
        d2_rise       = arg_real("d2_rise", 917e-12);
        d2_fall       = arg_real("d2_fall", 938e-12);
        d3_rise       = arg_real("d3_rise", 103.2e-12);
        d3_fall       = arg_real("d3_fall", 95.2e-12);
        t_launch      = arg_real("t_launch", 2e-9);
        closure_error = arg_real("closure_error", 0);
        t_hand2       = arg_real("t_hand2", 0);
        t_hand3       = arg_real("t_hand3", 0);
        fit_k1        = arg_int("fit_k1", -1);
        fit_k2        = arg_int("fit_k2", -1);
        fit_c3_rise   = arg_int("fit_c3_rise", -1);
        fit_c3_fall   = arg_int("fit_c3_fall", -1);
        forced        = $value$plusargs("force_error_ppm=%g", force_error_ppm);

        // Driver
        vdrv = arg_real("vdrv", 0.76);
        rdrv = arg_real("rdrv", 134);

        // Pierce core
        pierce        = arg_int("pierce", 1);
        im_ss         = arg_real("im_ss", 200e-6);
        rneg_run[0]   = arg_real("rneg_run_0p3", 383);
        rneg_run[1]   = arg_real("rneg_run_0p6", 302);
        rneg_run[2]   = arg_real("rneg_run_1p0", 14);
        rneg_run[3]   = arg_real("rneg_run_1p5", -17);
        // The start-bias defaults are the run table times 2.2, the ratio of the release figure
        // (727 ohm at about half of im_ss) to the run table there.
        rneg_start[0] = arg_real("rneg_start_0p3", 843);
        rneg_start[1] = arg_real("rneg_start_0p6", 664);
        rneg_start[2] = arg_real("rneg_start_1p0", 31);
        rneg_start[3] = arg_real("rneg_start_1p5", -37);
        rm_bench      = arg_real("rm_bench", 100);
        trip_frac     = arg_real("trip_frac", 0.9);
        tau_filter    = arg_real("tau_filter", 0.5e-6);
        tau_bias      = arg_real("tau_bias", 20e-6);

        // Supply currents
        i_tia          = arg_real("i_tia", 2.29e-3);
        i_line         = arg_real("i_line", 0.3e-3);
        i_pierce_start = arg_real("i_pierce_start", 0.43e-3);
        i_pierce_run   = arg_real("i_pierce_run", 0.1e-3);
        i_clkout       = arg_real("i_clkout", 0.3e-3);
        i_idle         = arg_real("i_idle", 20e-6);

        // Run
        max_cycles = arg_int("max_cycles", 10000);
        if (!$value$plusargs("trace=%s", trace_name))
            trace_name = "";
    endtask

    // Crystal and pins, real time
    real omega, t_series;
    real r_xi, r_xo, c_xi, c_xo;
    real x[0:N-1], probe[0:N-1], slope[0:N-1];
    real a[0:N*N-1], phi[0:N*N-1], phi_part[0:N*N-1];
    real term[0:N*N-1], product[0:N*N-1], scaled[0:N*N-1];
    real h_step, time_now;

    task automatic derivative;
        real i_xi, i_xo, det;
        i_xi = (probe[SRC_XI] - probe[V_XI]) / r_xi;
        i_xo = (probe[SRC_XO] - probe[V_XO]) / r_xo;
        det  = (c_xi + c0) * (c_xo + c0) - c0 * c0;

        slope[IM]     = (probe[V_XI] - probe[V_XO] - rm * probe[IM]) / lm - omega * probe[W];
        slope[W]      = omega * probe[IM];
        slope[V_XI]   = ((c_xo + c0) * (i_xi - probe[IM]) + c0 * (i_xo + probe[IM])) / det;
        slope[V_XO]   = (c0 * (i_xi - probe[IM]) + (c_xi + c0) * (i_xo + probe[IM])) / det;
        slope[Q_XI]   = i_xi;
        slope[Q_XO]   = i_xo;
        slope[SRC_XI] = 0;
        slope[SRC_XO] = 0;
    endtask

    // The system is linear, so column j of A is the slope of unit state j
    task automatic build_system;
        for (int j = 0; j < N; j++) begin
            for (int i = 0; i < N; i++)
                probe[i] = (i == j) ? 1.0 : 0.0;
            derivative();
            for (int i = 0; i < N; i++)
                a[i*N + j] = slope[i];
        end
    endtask

    task automatic multiply(input bit square);
        real sum;
        for (int i = 0; i < N; i++)
            for (int j = 0; j < N; j++) begin
                sum = 0;
                for (int k = 0; k < N; k++)
                    sum += (square ? phi_part[i*N + k] : term[i*N + k]) * (square ? phi_part[k*N + j] : scaled[k*N + j]);
                product[i*N + j] = sum;
            end
    endtask

    // exp(A dt) into phi_part, by scaling and squaring a Taylor series
    // An ideal driver is taken as 1 mOhm, which makes A stiff. The squarings carry those fast
    // modes to zero without harm.
    task automatic exponential(input real dt);
        real norm, row, scale;
        int squarings;

        norm = 0;
        for (int i = 0; i < N; i++) begin
            row = 0;
            for (int j = 0; j < N; j++)
                row += (a[i*N + j] < 0 ? -a[i*N + j] : a[i*N + j]) * dt;
            if (row > norm)
                norm = row;
        end
        squarings = 0;
        while (norm > 0.5) begin
            norm /= 2;
            squarings++;
        end
        scale = dt / (2.0 ** squarings);

        for (int i = 0; i < N*N; i++) begin
            scaled[i]   = a[i] * scale;
            term[i]     = (i % (N + 1) == 0) ? 1.0 : 0.0;
            phi_part[i] = term[i];
        end
        for (int order = 1; order <= 12; order++) begin
            multiply(0);
            for (int i = 0; i < N*N; i++) begin
                term[i]      = product[i] / order;
                phi_part[i] += term[i];
            end
        end
        repeat (squarings) begin
            multiply(1);
            for (int i = 0; i < N*N; i++)
                phi_part[i] = product[i];
        end
    endtask

    // Short steps before the drive edges
    // The injection has only a few distinct intervals between edges, so the short step that
    // ends each one repeats, and its exponential is kept instead of computed each time.
    localparam int CACHE_SIZE = 8;
    real cache_dt[0:CACHE_SIZE-1];
    real cache_phi[0:CACHE_SIZE*N*N-1];
    integer cache_count;

    task automatic short_step(input real dt);
        integer found;
        found = -1;
        for (int c = 0; c < cache_count; c++)
            if (dt > cache_dt[c] - 1e-16 && dt < cache_dt[c] + 1e-16)
                found = c;
        if (found >= 0) begin
            for (int i = 0; i < N*N; i++)
                phi_part[i] = cache_phi[found*N*N + i];
        end else begin
            exponential(dt);
            if (cache_count < CACHE_SIZE) begin
                cache_dt[cache_count] = dt;
                for (int i = 0; i < N*N; i++)
                    cache_phi[cache_count*N*N + i] = phi_part[i];
                cache_count++;
            end
        end
        transfer(1);
    endtask

    task automatic set_pins(input real r_in, input real r_out, input real c_in, input real c_out);
        r_xi = r_in;
        r_xo = r_out;
        c_xi = c_in;
        c_xo = c_out;
        build_system();
        cache_count = 0;
        exponential(h_step);
        for (int i = 0; i < N*N; i++)
            phi[i] = phi_part[i];
    endtask

    task automatic transfer(input bit partial);
        real next[0:N-1];
        for (int i = 0; i < N; i++) begin
            next[i] = 0;
            for (int j = 0; j < N; j++)
                next[i] += (partial ? phi_part[i*N + j] : phi[i*N + j]) * x[j];
        end
        for (int i = 0; i < N; i++)
            x[i] = next[i];
    endtask

    function automatic real envelope_now();
        return $sqrt(x[IM] * x[IM] + x[W] * x[W]);
    endfunction

    // CLK_REF edges and observations
    real rise_edge[1:MAX_EDGES], fall_edge[1:MAX_EDGES];
    integer rise_count;
    bit tia_listening;
    real ringing_peak;
    real e_driver;

    // Settling window, at 10% of the steady amplitude
    real im_steady, window_low, window_high;
    bit in_window;
    real t_enter, e_driver_enter, envelope_enter;

    real next_trace, cycle_peak;

    function automatic real jitter();
        integer draw;
        if (noiseless)
            return 0;
        draw = $dist_normal(seed, 0, 1000000);
        return tia_jitter * draw / 1.0e6;
    endfunction

    task automatic watch_window(input real t, input real envelope);
        bit now_inside;
        now_inside = envelope >= window_low && envelope <= window_high;
        if (now_inside && !in_window) begin
            t_enter        = t;
            e_driver_enter = e_driver;
            envelope_enter = envelope;
        end
        in_window = now_inside;
    endtask

    task automatic observe(input real t_before, input real im_before, input real e_step);
        real t_cross, envelope;

        if (tia_listening && rise_count < MAX_EDGES) begin
            if (im_before < 0 && x[IM] >= 0) begin
                t_cross = t_before + (time_now - t_before) * (-im_before) / (x[IM] - im_before);
                if (t_cross > tia_hold) begin
                    rise_count++;
                    rise_edge[rise_count] = t_cross + tia_delay + jitter();
                end
            end else if (im_before > 0 && x[IM] <= 0 && rise_count >= 1) begin
                t_cross = t_before + (time_now - t_before) * im_before / (im_before - x[IM]);
                fall_edge[rise_count] = t_cross + tia_delay + jitter();
            end
        end

        envelope = envelope_now();
        if (time_now >= t_series && time_now <= 3 * t_series && envelope > ringing_peak)
            ringing_peak = envelope;

        e_driver += e_step;
        watch_window(time_now, envelope);

        if ((x[IM] < 0 ? -x[IM] : x[IM]) > cycle_peak)
            cycle_peak = x[IM] < 0 ? -x[IM] : x[IM];
        if (trace_file != 0 && time_now >= next_trace) begin
            $fdisplay(trace_file, "%.6e,%.6e,%.6e", next_trace, cycle_peak, envelope);
            next_trace += t_series;
            cycle_peak = 0;
        end
    endtask

    // Fixed steps to t_stop, the last one short
    task automatic run_until(input real t_stop);
        real dt, t_before, im_before, q_xi_before, q_xo_before;
        while (time_now < t_stop) begin
            dt = t_stop - time_now;
            t_before    = time_now;
            im_before   = x[IM];
            q_xi_before = x[Q_XI];
            q_xo_before = x[Q_XO];
            if (dt > h_step * 0.999999) begin
                transfer(0);
                time_now = dt < h_step * 1.000001 ? t_stop : time_now + h_step;
            end else begin
                short_step(dt);
                time_now = t_stop;
            end
            // Energy from VDRV is each source's level times the charge it delivered
            observe(t_before, im_before,
                    x[SRC_XI] * (x[Q_XI] - q_xi_before) + x[SRC_XO] * (x[Q_XO] - q_xo_before));
        end
    endtask

    // Delay line
    // The elements do not invert, and the launch paths do, so an edge launched on a rising
    // CLK_REF edge runs through the line falling and times every element with its fall delay.
    // Figures named rise and fall follow the CLK_REF edge.

    // Highest tap reached, tap 0 being the stage input and -1 none
    function automatic integer coarse_reached(input real residue, input real element, input integer taps);
        integer count;
        if (residue < 0)
            return -1;
        count = 0;
        while (count < taps - 1 && (count + 1) * element <= residue)
            count++;
        return count;
    endfunction

    function automatic integer fine_reached(input real residue, input real element);
        if (residue < 0)
            return -1;
        if (residue / element >= STAGE3_TAPS - 1)
            return STAGE3_TAPS - 1;
        return $rtoi($floor(residue / element));
    endfunction

    // Pierce core
    function automatic real rneg_table(input real fraction, input bit start_bias);
        real points[0:3], values[0:3];
        points[0] = 0.3;
        points[1] = 0.6;
        points[2] = 1.0;
        points[3] = 1.5;
        for (int i = 0; i < 4; i++)
            values[i] = start_bias ? rneg_start[i] : rneg_run[i];
        if (fraction <= points[0])
            return values[0];
        for (int i = 1; i < 4; i++)
            if (fraction <= points[i])
                return values[i-1] + (values[i] - values[i-1]) * (fraction - points[i-1]) / (points[i] - points[i-1]);
        return values[3];
    endfunction

    // Amplitude at which the settled run bias makes up for this crystal's Rm, or -1 if none
    // lies inside the tables
    function automatic real steady_amplitude(input real shift);
        real low, high;
        low  = 0.3;
        high = 1.5;
        if (rneg_table(low, 0) + shift <= rm || rneg_table(high, 0) + shift > rm)
            return -1;
        repeat (40) begin
            if (rneg_table((low + high) / 2, 0) + shift > rm)
                low = (low + high) / 2;
            else
                high = (low + high) / 2;
        end
        return im_ss * (low + high) / 2;
    endfunction

    // Fixed delays from a transistor line's codes
    // The launch path and the hand-offs into stages 2 and 3 are set so that a period of one
    // series-resonance cycle lands in the middle of the element each given code names. The
    // model then decides the same codes, and its ring error is what the element delays and
    // the rise-fall split leave, without the quantisation residue the codes cannot tell.
    task automatic fit_fixed_delays(input real period);
        real residue1, residue2, rest_rise, rest_fall;
        residue1  = (fit_k1 + 1.5) * d1_fall;
        residue2  = (fit_k2 + 1.5) * d2_fall;
        t_launch  = period - residue1;
        t_hand2   = residue1 - fit_k1 * d1_fall - residue2;
        rest_rise = period - t_launch - fit_k1 * d1_fall - t_hand2 - fit_k2 * d2_fall;
        rest_fall = period - t_launch - fit_k1 * d1_rise - t_hand2 - fit_k2 * d2_rise;
        t_hand3 = (rest_rise - (fit_c3_rise + 0.5) * d3_fall + rest_fall - (fit_c3_fall + 0.5) * d3_rise) / 2;
    endtask

    // Run
    real period_stage1, period_stage2, period_rise, period_fall;
    integer top1, top2, k1, k2, c3_rise, c3_fall, mid;
    real coarse_rise, coarse_fall;
    bit code_error;
    real loop_rise, loop_fall, mid_rise, mid_fall, inj_error;
    real t_close, t_pierce_en, t_ready, t_trip, t_end;
    real inj_edge[0:DRIVE_CYCLES];
    real amplitude, detector, bias_shift, bias_settled, rneg, dt_cycle, t_envelope;
    bit tripped;
    real e_tia, e_line, e_pierce, e_clkout, e_idle, e_crystal, t_final, e_driver_final, envelope_final;

    // A line that raised code_error closes no useful ring, so nothing after it is printed
    task automatic stop_without_injection;
        $display("im_steady_ua = %.3f", im_steady > 0 ? im_steady * 1e6 : -1.0);
        $display("startup_cycles = -1");
        if (trace_file != 0)
            $fclose(trace_file);
        $finish(0);
    endtask

    function automatic real overlap(input real from, input real to, input real limit);
        real stop;
        stop = to < limit ? to : limit;
        return stop > from ? stop - from : 0;
    endfunction

    initial begin
        read_parameters();
        if (rdrv < 1e-3)
            rdrv = 1e-3;
        omega    = 1.0 / $sqrt(lm * cm);
        t_series = 2 * PI / omega;
        h_step   = t_series / 50;
        if (fit_k1 >= 0 && fit_k2 >= 0 && fit_c3_rise >= 0 && fit_c3_fall >= 0)
            fit_fixed_delays(t_series);

        bias_settled = rm_bench - rneg_table(1.0, 0);
        im_steady    = pierce ? steady_amplitude(bias_settled) : -1;
        window_low   = 0.9 * im_steady;
        window_high  = 1.1 * im_steady;
        in_window    = 0;
        t_enter      = -1;

        trace_file = 0;
        if (trace_name != "") begin
            trace_file = $fopen(trace_name, "w");
            $fdisplay(trace_file, "time_s,im_peak_a,envelope_a");
        end
        next_trace = t_series;
        cycle_peak = 0;

        // START step
        // Before START the clamps hold XI at VSS and XO at VDD, and the crystal rests. At START
        // the held TIA holds XI and the step switch pulls XO down, a step of vstep on the crystal.
        for (int i = 0; i < N; i++)
            x[i] = 0;
        x[V_XO] = vstep;
        x[W]    = -vstep * $sqrt(cm / lm);
        time_now      = 0;
        e_driver      = 0;
        ringing_peak  = 0;
        rise_count    = 0;
        tia_listening = 1;
        set_pins(rtia, rstep, cpin, cpin);

        // Ringing into CLK_REF
        // A ringing crystal gives one edge a cycle, so the wait is cut at ten times the schedule.
        while (rise_count < CLOSE_EDGE && time_now < 10 * CLOSE_EDGE * t_series
               && time_now < max_cycles * t_series)
            run_until(time_now + h_step);
        tia_listening = 0;
        if (rise_count < CLOSE_EDGE) begin
            $display("ringing_ua = %.4f", ringing_peak * 1e6);
            $display("code_error = 1");
            stop_without_injection();
        end

        // Latch
        period_stage1 = rise_edge[STAGE1_LAUNCH + 1] - rise_edge[STAGE1_LAUNCH];
        period_stage2 = rise_edge[STAGE2_LAUNCH + 1] - rise_edge[STAGE2_LAUNCH];
        period_rise   = rise_edge[RISE_LAUNCH + 1] - rise_edge[RISE_LAUNCH];
        period_fall   = fall_edge[FALL_LAUNCH + 1] - fall_edge[FALL_LAUNCH];

        // Stages 1 and 2 and the first stage-3 sample are launched on rising CLK_REF edges, the
        // second stage-3 sample on a falling one. Each stage hands on the tap below its top.
        top1 = coarse_reached(period_stage1 - t_launch, d1_fall, STAGE1_TAPS);
        k1   = top1 > 0 ? top1 - 1 : 0;
        top2 = coarse_reached(period_stage2 - t_launch - k1 * d1_fall - t_hand2, d2_fall, STAGE2_TAPS);
        k2   = top2 > 0 ? top2 - 1 : 0;

        coarse_rise = t_launch + k1 * d1_fall + t_hand2 + k2 * d2_fall + t_hand3;
        coarse_fall = t_launch + k1 * d1_rise + t_hand2 + k2 * d2_rise + t_hand3;
        c3_rise = fine_reached(period_rise - coarse_rise, d3_fall);
        c3_fall = fine_reached(period_fall - coarse_fall, d3_rise);

        code_error = top1 < 1 || top2 < 1 || c3_rise < 1 || c3_rise > STAGE3_TAPS - 2 ||
                     c3_fall < 1 || c3_fall > STAGE3_TAPS - 2;

        // Ring
        // The ring carries the mean stage-3 code plus half a fine element, and its rising and
        // falling loops alternate. CLK_INJ rises when an edge reaches the midpoint tap and falls
        // when it leaves the ring, so the midpoint sets the duty cycle and with it the drive's
        // fundamental, (4/pi) VDRV sin(pi duty).
        mid       = k1 / 2;
        loop_rise = coarse_rise + ((c3_rise + c3_fall) / 2.0 + 0.5) * d3_fall + closure_error;
        loop_fall = coarse_fall + ((c3_rise + c3_fall) / 2.0 + 0.5) * d3_rise + closure_error;
        mid_rise  = t_launch + mid * d1_fall;
        mid_fall  = t_launch + mid * d1_rise;
        if (forced) begin
            loop_rise = t_series * (1 + force_error_ppm * 1e-6);
            loop_fall = loop_rise;
        end

        t_close = rise_edge[CLOSE_EDGE];
        begin
            real loop_start;
            loop_start = t_close;
            for (int n = 0; n <= DRIVE_CYCLES; n++) begin
                inj_edge[n] = loop_start + (n % 2 == 0 ? mid_rise : mid_fall);
                loop_start += (n % 2 == 0 ? loop_rise : loop_fall);
            end
        end

        $display("t_launch_ns = %.4f", t_launch * 1e9);
        $display("t_hand2_ns = %.4f", t_hand2 * 1e9);
        $display("t_hand3_ns = %.4f", t_hand3 * 1e9);
        $display("k1 = %0d", k1);
        $display("k2 = %0d", k2);
        $display("c3_rise = %0d", c3_rise);
        $display("c3_fall = %0d", c3_fall);
        $display("code_error = %0d", code_error);
        $display("enable_cycles = %.3f", inj_edge[0] / t_series);
        $display("ringing_ua = %.4f", ringing_peak * 1e6);
        if (code_error && !forced)
            stop_without_injection();
        inj_error = ((inj_edge[DRIVE_CYCLES] - inj_edge[0]) / DRIVE_CYCLES / t_series - 1) * 1e6;
        $display("inj_error_ppm = %.1f", inj_error > -0.05 && inj_error < 0.05 ? 0.0 : inj_error);
        $display("inj_duty = %.4f", (loop_rise + loop_fall - mid_rise - mid_fall) / (loop_rise + loop_fall));

        // Injection
        // The Pierce loads are connected at the first drive edge. XI follows CLK_INJ inverted
        // and XO follows it, each a square from VSS to VDRV behind rdrv.
        run_until(inj_edge[0]);
        set_pins(rdrv, rdrv, cpin + cload, cpin + cload);
        for (int n = 0; n < DRIVE_CYCLES; n++) begin
            x[SRC_XI] = 0;
            x[SRC_XO] = vdrv;
            run_until((n % 2 == 0 ? loop_rise : loop_fall) - (n % 2 == 0 ? mid_rise : mid_fall)
                      + inj_edge[n]);
            x[SRC_XI] = vdrv;
            x[SRC_XO] = 0;
            run_until(inj_edge[n + 1]);
        end
        t_pierce_en = inj_edge[DRIVE_CYCLES - PIERCE_LEAD];
        t_ready     = inj_edge[DRIVE_CYCLES];
        $display("im_end_ua = %.3f", envelope_now() * 1e6);

        // Pierce phase
        // The R_neg tables come from runs a few us long, before the XI bias point has moved with
        // the core current, and on the bench crystal (rm_bench) the core settles at im_ss only
        // once it has. We therefore add a shift that grows with tau_bias towards the value that
        // puts the run-bias crossing of rm_bench at im_ss. The detectors are held reset while the
        // drivers run, so the loop filter starts from no swing. The start bias is cut as soon as
        // the detector passes trip_frac of im_ss, a fixed threshold whatever the crystal.
        amplitude    = envelope_now();
        detector     = 0;
        bias_shift   = 0;
        tripped      = 0;
        t_trip       = -1;
        t_end        = max_cycles * t_series;
        t_envelope   = t_ready;
        while (t_envelope < t_end) begin
            dt_cycle = ($floor(t_envelope / t_series + 1e-9) + 1) * t_series - t_envelope;
            rneg = pierce ? rneg_table(detector / im_ss, !tripped) + bias_shift : 0;

            amplitude  *= $exp((rneg - rm) * dt_cycle / (2 * lm));
            detector   += (amplitude - detector) * (1 - $exp(-dt_cycle / tau_filter));
            bias_shift += (bias_settled - bias_shift) * (1 - $exp(-dt_cycle / tau_bias));
            t_envelope += dt_cycle;

            if (pierce && !tripped && detector >= trip_frac * im_ss) begin
                tripped = 1;
                t_trip  = t_envelope;
            end
            watch_window(t_envelope, amplitude);
            if (trace_file != 0)
                $fdisplay(trace_file, "%.6e,%.6e,%.6e", t_envelope, amplitude, amplitude);
        end

        // Energy
        // Up to the settling point, or to the end of the run when the amplitude never settled.
        // The crystal's store is already in the driver's and the core's figures and is not added.
        if (in_window) begin
            t_final        = t_enter;
            e_driver_final = e_driver_enter;
            envelope_final = envelope_enter;
        end else begin
            t_final        = t_end;
            e_driver_final = e_driver;
            envelope_final = amplitude;
        end
        e_tia     = i_tia * vdd * overlap(0, t_ready, t_final);
        e_line    = i_line * vdd * overlap(0, t_ready, t_final);
        e_idle    = i_idle * vdd * t_final;
        e_clkout  = i_clkout * vdd * overlap(t_ready, t_end, t_final);
        e_pierce  = 0;
        if (pierce)
            e_pierce = i_pierce_start * vdd * overlap(t_pierce_en, tripped ? t_trip : t_end, t_final)
                     + i_pierce_run * vdd * overlap(tripped ? t_trip : t_end, t_end, t_final);
        e_crystal = 0.5 * lm * envelope_final * envelope_final;

        $display("im_steady_ua = %.3f", im_steady > 0 ? im_steady * 1e6 : -1.0);
        $display("startup_cycles = %.1f", in_window ? t_enter / t_series : -1.0);
        $display("energy_nj = %.3f", (e_tia + e_line + e_driver_final + e_pierce + e_clkout + e_idle) * 1e9);
        $display("energy_tia_nj = %.3f", e_tia * 1e9);
        $display("energy_line_nj = %.3f", e_line * 1e9);
        $display("energy_driver_nj = %.3f", e_driver_final * 1e9);
        $display("energy_pierce_nj = %.3f", e_pierce * 1e9);
        $display("energy_clkout_nj = %.3f", e_clkout * 1e9);
        $display("energy_idle_nj = %.3f", e_idle * 1e9);
        $display("energy_crystal_nj = %.4f", e_crystal * 1e9);

        if (trace_file != 0)
            $fclose(trace_file);
        $finish(0);
    end

endmodule
