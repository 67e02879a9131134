`timescale 1ns / 1ps

module kawa_ctrl_tb;

    import kawa_pkg::*;

    localparam int PATTERN_DECISIONS = 100000;

    localparam logic [2:0] RESET  = 3'd0;
    localparam logic [2:0] COARSE = 3'd1;
    localparam logic [2:0] PDCAL  = 3'd2;
    localparam logic [2:0] CAL    = 3'd3;
    localparam logic [2:0] TRACK  = 3'd4;
    localparam logic [2:0] HOLD   = 3'd5;

    logic clk = 1'b0;
    logic clk_phase = 1'b0;
    logic rst_n = 1'b1;
    logic q, q_forced, q_line;
    bit   use_line = 1'b0;

    logic [1:0]      mode = 2'd0;
    logic            cal_off = 1'b0;
    logic            restart = 1'b0;
    logic [3:0]      manual_coarse = '0;
    logic [5:0][6:0] manual_fine = '0;
    logic [3:0]      lol_window = 4'd8;
    logic            preset_track = 1'b1;
    logic [3:0]      preset_coarse;
    logic [5:0][6:0] preset_fine;
    logic [5:0][7:0] preset_trim;
    logic [4:0]      preset_pd_trim;

    logic [5:0][3:0] coarse;
    logic [5:0][6:0] fine;
    logic [5:0][7:0] trim;
    logic [6:0]      pd_sel_a, pd_sel_b;
    logic [4:0]      pd_trim;
    logic            ld, cal, lock, lol, cal_fail;
    logic [2:0]      state;

    assign q = use_line ? q_line : q_forced;

    kawa_ctrl dut (.*);

    // clk_core at 62.5 MHz, high for one period of f_ref (250 MHz), and the
    // div4 phase, high in the second and third periods
    initial begin
        #8;
        forever begin
            clk = 1'b1;
            #4 clk = 1'b0;
            #0.2 clk_phase = 1'b1;
            #8 clk_phase = 1'b0;
            #3.8;
        end
    end

    int errors = 0;
    int trims [6];
    bit spread_check = 1'b0;
    bit gear;
    int last_decision;
    int decision_count;
    int seed = 20241;

    task automatic fail(input string message);
        errors++;
        if (errors <= 20)
            $display("FAIL %0t: %s", $time, message);
    endtask

    // behavioural line, delays in ps
    real period      = 4000.0;
    real base_delay  = 440.0;
    real coarse_step = 60.0;
    bit  uneven = 1'b0;
    real lsb         = 1.1;
    real offset [6]  = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
    real drift       = 0.0;
    real pd_offset   = 8.0;
    real pd_step     = 1.4;
    real noise       = 0.0;
    int  noise_seed  = 7;

    // Segment k takes its code while ld is high in its quiet interval, when
    // its input and output are both high: sixths k + 1 and k + 2 of the
    // period after tap0 in tracking, sixths 1 and 2 in CAL. A reference edge
    // passes segment k in sixth k, so tap6 at a tap0 edge comes through the
    // codes each segment held as the previous edge went through it.
    localparam real REFERENCE = 4.0;
    localparam real SIXTH = REFERENCE / 6.0;
    localparam real FIRST_EDGE = 5.7;

    logic [5:0][3:0] loaded_coarse, passed_coarse, used_coarse;
    logic [5:0][6:0] loaded_fine, passed_fine, used_fine;

    function automatic bit quiet(input int k, input int sixth);
        if (cal === 1'b1)
            return sixth == 1 || sixth == 2;
        return sixth == (k + 1) % 6 || sixth == (k + 2) % 6;
    endfunction

    // uneven steps alternate 39 and 75 ps, as the segment's binary coarse weights can
    function automatic real coarse_delay(input int coarse_code);
        real sum = 0.0;
        if (!uneven)
            return coarse_step * coarse_code;
        for (int c = 0; c < coarse_code; c++)
            sum += (c % 2 == 0) ? 39.0 : 75.0;
        return sum;
    endfunction

    function automatic real segment_delay(input int k, input int coarse_code, input int fine_code);
        return base_delay + coarse_delay(coarse_code) + lsb * fine_code + offset[k] + drift;
    endfunction

    function automatic real loaded_delay(input int k);
        return segment_delay(k, loaded_coarse[k], loaded_fine[k]);
    endfunction

    function automatic real used_delay(input int k);
        return segment_delay(k, used_coarse[k], used_fine[k]);
    endfunction

    function automatic real line_delay();
        real sum = 0.0;
        for (int k = 0; k < 6; k++)
            sum += loaded_delay(k);
        return sum;
    endfunction

    function automatic real trip_at(input int code);
        return pd_offset + pd_step * (code - 16);
    endfunction

    function automatic int tap_number(input logic [6:0] select);
        int found = -1;
        for (int n = 0; n < 7; n++)
            if (select[n] === 1'b1) begin
                if (found >= 0) return -1;
                found = n;
            end else if (select[n] !== 1'b0)
                return -1;
        return found;
    endfunction

    // in CAL every segment fires from the launch edge on its own
    function automatic real tap_time(input int n);
        real t = 0.0;
        if (cal === 1'b1)
            return (n == 0) ? 0.0 : used_delay(n - 1);
        for (int k = 0; k < n; k++)
            t += used_delay(k);
        return t;
    endfunction

    // q = 1 when B has risen by A's edge plus the trip skew
    function automatic logic race();
        int a, b;
        real skew;
        a = tap_number(pd_sel_a);
        b = tap_number(pd_sel_b);
        if (a < 0 || b < 0)
            return 1'bx;
        skew = tap_time(a) + trip_at(pd_trim) - tap_time(b);
        if (noise > 0.0)
            skew += noise * (($random(noise_seed) % 1000) / 1000.0);
        while (skew > period / 2) skew -= period;
        while (skew < -period / 2) skew += period;
        return skew > 0.0;
    endfunction

    // one race a reference edge, T/2 + 0.3 ns before clk rises
    int races = 0;
    // Waits run to absolute times, because a sixth of 4 ns is not a whole
    // number of ps and the rounding would walk the edges against clk.
    initial begin
        q_line = 1'b0;
        forever begin
            #(FIRST_EDGE + races * REFERENCE - $realtime);
            races++;
            if (use_line) begin
                // in CAL every segment fires from this edge
                used_coarse = (cal === 1'b1) ? loaded_coarse : passed_coarse;
                used_fine   = (cal === 1'b1) ? loaded_fine : passed_fine;
                q_line <= #0.5 race();
                for (int sixth = 0; sixth < 6; sixth++) begin
                    #(FIRST_EDGE + (races - 1) * REFERENCE + (sixth + 0.5) * SIXTH - $realtime);
                    passed_coarse[sixth] = loaded_coarse[sixth];
                    passed_fine[sixth]   = loaded_fine[sixth];
                    for (int k = 0; k < 6; k++)
                        if (ld === 1'b1 && quiet(k, sixth)) begin
                            loaded_coarse[k] = coarse[k];
                            loaded_fine[k]   = fine[k];
                        end
                end
            end
        end
    end

    // load timing
    realtime ld_fall = 0;

    always @(negedge ld) ld_fall = $realtime;

    always @(coarse or fine)
        if (ld === 1'b1 && rst_n === 1'b1)
            fail("a code changed while ld was high");
        else if (rst_n === 1'b1 && $realtime > 16.0 && $realtime - ld_fall < 0.9 * REFERENCE)
            fail($sformatf("a code changed %0.3f ns after ld fell", $realtime - ld_fall));

    bit load_check = 1'b0;
    always @(posedge clk)
        if (load_check && (loaded_coarse !== coarse || loaded_fine !== fine))
            fail("codes of the last edge not loaded before the next capture");

    // state entries, counted in clk cycles from the release
    int cycle = 0;
    int entered [8];
    logic [2:0] previous_state = RESET;

    always @(posedge clk) begin
        cycle++;
        #1;
        if (state !== previous_state && state !== 3'bx)
            entered[state] = cycle;
        previous_state = state;
    end

    // decision window in TRACK
    bit window_check = 1'b0;
    int window_worst;
    logic [7:0] window;
    int window_fill;

    always @(posedge clk)
        if (window_check && state == TRACK && !dut.settle_q && !dut.recentre_q
            && !dut.recentre_found) begin
            int count;
            window = {window[6:0], q};
            if (window_fill < 8) window_fill++;
            count = 0;
            for (int i = 0; i < 7; i++)
                count += window[i] ^ window[i + 1];
            if (window_fill == 8 && count < window_worst)
                window_worst = count;
        end

    function automatic int common(input int k);
        return int'(fine[k]) - trims[k];
    endfunction

    function automatic int common_sum();
        int sum = 0;
        for (int k = 0; k < 6; k++)
            sum += common(k);
        return sum;
    endfunction

    function automatic int common_min();
        int value = 1000;
        for (int k = 0; k < 6; k++)
            if (common(k) < value) value = common(k);
        return value;
    endfunction

    function automatic int common_max();
        int value = -1000;
        for (int k = 0; k < 6; k++)
            if (common(k) > value) value = common(k);
        return value;
    endfunction

    function automatic bit at_range_end();
        for (int k = 0; k < 6; k++)
            if (fine[k] == 7'd0 || fine[k] == 7'd127)
                return 1'b1;
        return 1'b0;
    endfunction

    function automatic bit outputs_unknown();
        logic [144:0] all_outputs;
        all_outputs = {coarse, fine, trim, pd_sel_a, pd_sel_b, pd_trim, ld, cal, lock, lol,
                       cal_fail, state};
        return (^all_outputs) === 1'bx;
    endfunction

    // codes less trims within one LSB, checked after every clk_core edge
    always @(negedge clk)
        if (spread_check && common_max() - common_min() > 1)
            fail($sformatf("codes less trims spread %0d (decision %0d)",
                           common_max() - common_min(), decision_count));

    task automatic set_trims(input int t0, t1, t2, t3, t4, t5);
        trims = '{t0, t1, t2, t3, t4, t5};
    endtask

    // reset, load the presets with every common code at base, stop on the
    // negedge before the first decision
    task automatic start(input int base);
        @(negedge clk);
        rst_n = 1'b0;
        q_forced = 1'b0;
        preset_track = 1'b1;
        preset_coarse = 4'b1001;
        preset_pd_trim = 5'b00011;
        for (int k = 0; k < 6; k++) begin
            preset_fine[k] = 7'(base + trims[k]);
            preset_trim[k] = 8'(trims[k]);
        end
        @(negedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        @(negedge clk);
        if (fine !== preset_fine || trim !== preset_trim)
            fail("fine codes or trims are not the presets after reset");
        for (int k = 0; k < 6; k++)
            if (coarse[k] !== preset_coarse)
                fail($sformatf("coarse %0d is not the preset", k + 1));
        if (pd_trim !== preset_pd_trim || pd_sel_a !== 7'b0000001 || pd_sel_b !== 7'b1000000
            || cal !== 1'b0 || lock !== 1'b0 || lol !== 1'b0 || cal_fail !== 1'b0
            || state !== TRACK)
            fail("static outputs wrong after reset");
        gear = 1'b1;
        last_decision = -1;
        decision_count = 0;
    endtask

    // one decision: q changes mid-interval, the codes are read at the next
    // negedge; the common-code sum must move by the gear's steps
    task automatic decide(input bit value);
        int start_sum, steps, moved;
        start_sum = common_sum();
        if (last_decision >= 0 && value != last_decision)
            gear = 1'b0;
        steps = gear ? 4 : 1;
        q_forced = value;
        @(negedge clk);
        moved = common_sum() - start_sum;
        if (state === TRACK && !at_range_end() && moved != (value ? steps : -steps))
            fail($sformatf("decision %0d (q = %0d) moved the codes by %0d, not %0d",
                           decision_count, value, moved, value ? steps : -steps));
        last_decision = value;
        decision_count++;
    endtask

    task automatic dither(input int count);
        for (int i = 0; i < count; i++)
            decide(i % 2 == 0);
    endtask

    task automatic pattern(input string name);
        bit value;
        set_trims(0, 3, -5, 7, -2, 1);
        start(64);
        spread_check = 1'b1;
        for (int i = 0; i < PATTERN_DECISIONS; i++) begin
            if (name == "alternating")
                value = (i % 2 == 0);
            else if (name == "1100")
                value = (i % 4 < 2);
            else if (name == "111000")
                value = (i % 6 < 3);
            else begin
                // random, turned back well before a range end
                value = $random(seed) & 1;
                if (common_max() > 100) value = 1'b0;
                if (common_min() < 27) value = 1'b1;
            end
            decide(value);
        end
        spread_check = 1'b0;
        if (name != "random" && lol)
            fail($sformatf("lol set by the %s pattern", name));
        $display("pattern %s: %0d decisions, common codes %0d to %0d",
                 name, decision_count, common_min(), common_max());
    endtask

    task automatic case_reset();
        // presets left unknown during reset on purpose
        preset_fine = 'x;
        preset_trim = 'x;
        preset_coarse = 'x;
        preset_pd_trim = 'x;
        q_forced = 1'bx;
        if (!outputs_unknown())
            fail("outputs known before the first reset: the check is blind");
        #1 rst_n = 1'b0;
        #1;
        if (outputs_unknown())
            fail("outputs unknown in reset");
        repeat (3) @(negedge clk);
        if (outputs_unknown())
            fail("outputs unknown in reset with the clock running");
        set_trims(0, 0, 0, 0, 0, 0);
        start(64);
        if (outputs_unknown())
            fail("outputs unknown after reset");
        dither(20);
        if (outputs_unknown())
            fail("outputs unknown in tracking");
    endtask

    task automatic case_gear();
        set_trims(0, 0, 0, 0, 0, 0);
        start(40);
        spread_check = 1'b1;
        // decide() checks 4 steps a decision until the first change, then 1
        repeat (7) decide(1'b1);
        if (common_sum() != 6 * 40 + 28)
            fail("gear: 7 lengthen decisions did not give 28 steps");
        decide(1'b0);
        repeat (5) decide(1'b1);
        repeat (5) decide(1'b0);
        if (common_sum() != 6 * 40 + 28 - 1)
            fail("gear: steps after the first change are not single");
        spread_check = 1'b0;
    endtask

    task automatic case_lock();
        int first_lock = -1;
        set_trims(0, 3, -5, 7, -2, 1);
        start(64);
        for (int i = 0; i < 20; i++) begin
            decide(i % 2 == 0);
            if (lock && first_lock < 0)
                first_lock = i;
        end
        if (first_lock != 8)
            fail($sformatf("lock rose after decision %0d, expected 8", first_lock));
        if (!lock || lol)
            fail("lock not held while dithering");
    endtask

    task automatic case_guard_common();
        // segment 4 trimmed -6: its actual code sits inside the guard,
        // while the common code is two above it
        set_trims(0, 0, 0, -6, 0, 0);
        start(GUARD + 2);
        dither(30);
        if (fine[3] >= GUARD)
            fail("guard case: segment 4 not inside the guard");
        if (!lock)
            fail($sformatf("guard case: lock did not rise with the common code at %0d", GUARD + 2));
    endtask

    task automatic case_guard_low();
        set_trims(0, 0, 0, -6, 0, 0);
        start(GUARD - 1);
        dither(30);
        if (lock)
            fail($sformatf("lock rose with the common code at %0d, inside the guard", GUARD - 1));
    endtask

    task automatic case_lol_run();
        set_trims(0, 0, 0, 0, 0, 0);
        start(64);
        dither(12);
        if (!lock)
            fail("run case: no lock after dithering");
        repeat (15) decide(1'b1);
        if (lol || !lock)
            fail("run case: 15 equal decisions ended lock");
        decide(1'b1);
        if (!lol || lock || state !== RESET)
            fail("run case: 16 equal decisions did not set lol, clear lock and reset");
        for (int i = 0; i < 30; i++) begin
            q_forced = i % 2;
            @(negedge clk);
        end
        if (!lol || lock)
            fail("run case: lol not sticky");
    endtask

    // without a measured coarse step there is no re-centre, so the codes run
    // to the end; lol and RESET one edge later
    task automatic case_range_end(input bit up);
        bit reached = 1'b0;
        set_trims(up ? 5 : -5, 0, 0, 0, 0, 0);
        start(up ? 127 - GUARD - 5 : GUARD + 5);
        for (int i = 0; i < 80 && !reached; i++) begin
            logic [5:0][6:0] previous;
            bit expected;
            previous = fine;
            expected = at_range_end();
            decide(up);
            if (lol !== expected)
                fail($sformatf("range end: lol %0b after decision %0d, expected %0b",
                               lol, i, expected));
            if (expected) begin
                reached = 1'b1;
                if (state !== RESET || coarse !== '0 || fine !== {6{7'(GUARD)}})
                    fail("range end: no return to RESET");
            end else
                for (int k = 0; k < 6; k++)
                    if (up ? fine[k] < previous[k] : fine[k] > previous[k])
                        fail($sformatf("range end: segment %0d wrapped", k + 1));
        end
        if (!reached || !lol || lock)
            fail("range end: lol not set");
    endtask

    // cold start through the line model
    task automatic cold_start(input int max_cycles = 3000);
        use_line = 1'b1;
        @(negedge clk);
        rst_n = 1'b0;
        preset_track = 1'b0;
        preset_coarse = '0;
        preset_fine = '0;
        preset_trim = '0;
        preset_pd_trim = '0;
        for (int i = 0; i < 8; i++) entered[i] = -1;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        cycle = 0;
        load_check = 1'b1;
    endtask

    task automatic wait_lock(input int max_cycles, input string label);
        for (int i = 0; i < max_cycles && !lock; i++)
            @(negedge clk);
        if (!lock)
            fail({label, ": no lock"});
    endtask

    function automatic int expected_coarse();
        real sum;
        for (int c = 0; c < 16; c++) begin
            sum = 0.0;
            for (int k = 0; k < 6; k++)
                sum += segment_delay(k, c, GUARD);
            if (sum >= period + trip_at(16))
                return c - 1;
        end
        return 15;
    endfunction

    // static error of the loaded line against the period and the nulled trip
    function automatic real static_error();
        return line_delay() - period - trip_at(pd_trim);
    endfunction

    task automatic check_calibration(input string label, input bit expect_fail);
        int coarse_expected;
        real exact, mean;
        coarse_expected = expected_coarse();
        if (coarse[0] != 4'(coarse_expected))
            fail($sformatf("%s: coarse %0d, expected %0d", label, coarse[0], coarse_expected));
        if (cal_off) begin
            if (pd_trim != 5'd16 || trim != '0 || cal_fail)
                fail({label, ": cal_off left a trim"});
        end else begin
            if (trip_at(pd_trim) > pd_step || trip_at(pd_trim) < -pd_step)
                fail($sformatf("%s: trip %0.2f ps after PDCAL (code %0d)", label,
                               trip_at(pd_trim), pd_trim));
            if (cal_fail !== expect_fail)
                fail($sformatf("%s: cal_fail %0b, expected %0b", label, cal_fail, expect_fail));
            // trims against segment 1, less their mean
            mean = 0.0;
            for (int k = 0; k < 6; k++)
                mean += (offset[0] - offset[k]) / lsb / 6.0;
            for (int k = 0; k < 6; k++) begin
                exact = (offset[0] - offset[k]) / lsb - mean;
                if (expect_fail ? trim[k] != 8'd0
                                : ($signed(trim[k]) > exact + 1.5 || $signed(trim[k]) < exact - 1.5))
                    fail($sformatf("%s: trim %0d of segment %0d, exact %0.2f", label,
                                   $signed(trim[k]), k + 1, exact));
            end
            if (int'(dut.step_q) > coarse_step / lsb + 1.0 || int'(dut.step_q) < coarse_step / lsb - 1.0)
                fail($sformatf("%s: coarse step %0d codes, exact %0.2f", label, dut.step_q,
                               coarse_step / lsb));
        end
    endtask

    task automatic settle_check(input string label, input int decisions, input bit lol_set = 1'b0);
        real worst = 0.0;
        window_check = 1'b1;
        window_worst = 8;
        window_fill = 0;
        for (int i = 0; i < decisions; i++) begin
            @(negedge clk);
            if (static_error() > worst) worst = static_error();
            if (-static_error() > worst) worst = -static_error();
            if (!lock || lol !== lol_set || state !== TRACK)
                fail($sformatf("%s: lock %0b lol %0b state %0d in steady dither", label,
                               lock, lol, state));
        end
        window_check = 1'b0;
        if (window_worst < 4)
            fail($sformatf("%s: %0d sign changes in 8 decisions", label, window_worst));
        if (worst > 2.0 * lsb)
            fail($sformatf("%s: static error %0.2f ps", label, worst));
        $display("%s: static error within %0.2f ps, at least %0d sign changes in 8 decisions",
                 label, worst, window_worst);
    endtask

    task automatic case_cold_start();
        offset = '{0.0, 3.0, -4.0, 5.0, -2.0, 1.0};
        cold_start();
        wait_lock(2000, "cold start");
        $display("cold start: RESET 0, COARSE %0d, PDCAL %0d, CAL %0d, TRACK %0d, lock %0d cycles",
                 entered[COARSE], entered[PDCAL], entered[CAL], entered[TRACK], cycle);
        if (!(0 < entered[COARSE] && entered[COARSE] < entered[PDCAL]
              && entered[PDCAL] < entered[CAL] && entered[CAL] < entered[TRACK]))
            fail("cold start: states out of order");
        check_calibration("cold start", 1'b0);
        settle_check("cold start", 400);
    endtask

    // trims at the threshold on either side, and beyond it
    task automatic case_trim_edge(input real x3, input real x5, input bit expect_fail);
        offset = '{0.0, 0.0, -x3 * lsb, 0.0, -x5 * lsb, 0.0};
        cold_start();
        wait_lock(2000, "trim edge");
        check_calibration("trim edge", expect_fail);
        if (!expect_fail && ($signed(trim[2]) != int'(x3 - 0.5) || $signed(trim[4]) != int'(x5 - 0.5)))
            fail($sformatf("trim edge: trims %0d and %0d", $signed(trim[2]), $signed(trim[4])));
        settle_check("trim edge", 200);
    endtask

    // segments 2 and 3 fast by more than the window against segment 1, so
    // only centring keeps their trims inside it
    task automatic case_trim_centred();
        offset = '{0.0, -(TRIM_LIMIT + 2.0) * lsb, -(TRIM_LIMIT + 2.0) * lsb, 0.0, 0.0, 0.0};
        cold_start();
        wait_lock(2000, "trim centred");
        check_calibration("trim centred", 1'b0);
        if ($signed(trim[0]) >= 0 || $signed(trim[1]) <= 0)
            fail($sformatf("trim centred: trims %0d and %0d", $signed(trim[0]), $signed(trim[1])));
        settle_check("trim centred", 200);
    endtask

    task automatic case_cal_off();
        offset = '{0.0, 2.0, -2.0, 1.0, -1.0, 0.0};
        cal_off = 1'b1;
        cold_start();
        wait_lock(1000, "cal_off");
        if (entered[PDCAL] >= 0 || entered[CAL] >= 0)
            fail("cal_off: PDCAL or CAL entered");
        check_calibration("cal_off", 1'b0);
        settle_check("cal_off", 200);
    endtask

    task automatic case_pd_offset(input real value);
        pd_offset = value;
        offset = '{0.0, -1.0, 2.0, 0.0, 1.0, -2.0};
        cold_start();
        wait_lock(2000, "pd offset");
        check_calibration("pd offset", 1'b0);
        settle_check("pd offset", 200);
    endtask

    // q never returns to 0: the search stops at coarse 15
    task automatic case_coarse_top();
        int highest = 0;
        coarse_step = 20.0;
        period = 6.0 * segment_delay(0, 15, GUARD) + 81.0;
        cold_start();
        while (state !== PDCAL && cycle < 200) begin
            @(negedge clk);
            if (coarse[0] < highest)
                fail("coarse top: coarse code went down");
            highest = coarse[0];
        end
        if (state !== PDCAL || coarse !== {6{4'd15}})
            fail($sformatf("coarse top: state %0d, coarse %0d", state, coarse[0]));
    endtask

    // the search ends one coarse code either side of a boundary, with the
    // detector untrimmed; tracking then runs with the trimmed trip
    task automatic case_coarse_boundary(input real shortfall);
        period = 6.0 * segment_delay(0, 3, GUARD) + shortfall - trip_at(16);
        cold_start();
        wait_lock(2000, "boundary");
        for (int k = 0; k < 6; k++)
            if (fine[k] < GUARD || fine[k] > 127 - GUARD)
                fail($sformatf("boundary: fine %0d of segment %0d in the guard", fine[k], k + 1));
        settle_check("boundary", 200);
        $display("boundary: coarse %0d, fine %0d to %0d", coarse[0], fine[0], fine[5]);
    endtask

    task automatic hold_lock();
        offset = '{0.0, 3.0, -4.0, 5.0, -2.0, 1.0};
        cold_start();
        wait_lock(2000, "hold");
        repeat (100) @(negedge clk);
        for (int k = 0; k < 6; k++)
            trims[k] = $signed(trim[k]);
    endtask

    // after a release the codes less trims form a thermometer with the pointer at its step
    task automatic check_thermometer(input string label);
        int low;
        low = common_min();
        for (int k = 0; k < 6; k++)
            if (common(k) != low + ((k < int'(dut.pointer_q)) ? 1 : 0))
                fail($sformatf("%s: common code %0d of segment %0d with %0d to %0d and pointer %0d",
                               label, common(k), k + 1, low, common_max(), dut.pointer_q));
    endtask

    task automatic case_hold();
        logic [5:0][3:0] coarse_frozen;
        logic [5:0][6:0] fine_frozen;
        hold_lock();
        mode = 2'd1;
        @(negedge clk);
        coarse_frozen = coarse;
        fine_frozen = fine;
        for (int i = 0; i < 1000; i++) begin
            @(negedge clk);
            if (state !== HOLD || coarse !== coarse_frozen || fine !== fine_frozen)
                fail("hold: codes or state changed");
            if (lol || !lock)
                fail("hold: lock lost without drift");
        end
        // line 20 ps long
        drift = 20.0 / 6.0;
        repeat (40) @(negedge clk);
        if (!lol || lock || state !== HOLD || coarse !== coarse_frozen || fine !== fine_frozen)
            fail("hold: drift of 20 ps not flagged, or codes moved");
        mode = 2'd0;
        @(negedge clk);
        if (state !== TRACK || coarse !== coarse_frozen || fine !== fine_frozen)
            fail("hold: release did not resume TRACK with the frozen codes");
        check_thermometer("hold release");
        spread_check = 1'b1;
        wait_lock(300, "hold release");
        if (!lol || state !== TRACK)
            fail("hold: lol not sticky or RESET after release");
        settle_check("hold release", 100, 1'b1);
        spread_check = 1'b0;
    endtask

    task automatic case_manual();
        logic [5:0][6:0] written;
        int written_sum;
        hold_lock();
        written = fine;
        written[2] = 7'd0;
        manual_coarse = coarse[0];
        manual_fine = written;
        mode = 2'd2;
        repeat (2) @(negedge clk);
        for (int i = 0; i < 300; i++) begin
            if (state !== HOLD || fine !== written || coarse !== {6{manual_coarse}})
                fail("manual: codes are not the written ones");
            @(negedge clk);
        end
        if (!lol || lock)
            fail("manual: a line 60 LSB short not flagged");

        // the release levels the written codes, keeping their sum
        written_sum = common_sum();
        mode = 2'd0;
        @(negedge clk);
        if (state !== TRACK || coarse !== {6{manual_coarse}})
            fail("manual: release did not resume TRACK on the written coarse code");
        if (common_sum() != written_sum)
            fail($sformatf("manual: levelling moved the sum from %0d to %0d", written_sum,
                           common_sum()));
        check_thermometer("manual release");
        spread_check = 1'b1;
        for (int i = 0; i < 2000 && !lock; i++) begin
            @(negedge clk);
            if (state !== TRACK)
                fail($sformatf("manual: state %0d after release", state));
        end
        if (!lock)
            fail("manual release: no lock");
        settle_check("manual release", 100, 1'b1);
        spread_check = 1'b0;
    endtask

    task automatic case_restart();
        hold_lock();
        restart = 1'b1;
        @(negedge clk);
        restart = 1'b0;
        if (state !== RESET || lock || lol || coarse !== '0)
            fail("restart: not in RESET");
        wait_lock(2000, "restart");
        settle_check("restart", 100);
    endtask

    // reference period 400 ps longer: tracking runs away, lol, RESET, relock
    task automatic case_lol_relock();
        hold_lock();
        period = 4400.0;
        for (int i = 0; i < 400 && state !== RESET; i++)
            @(negedge clk);
        if (state !== RESET || !lol || lock)
            fail("relock: no lol and RESET");
        wait_lock(2000, "relock");
        if (!lol)
            fail("relock: lol not sticky");
        settle_check("relock", 100, 1'b1);
    endtask

    // temperature drift of 120 ps a segment either way, followed by re-centre
    task automatic case_recentre(input bit longer, input bit steps_uneven = 1'b0);
        int changes, moves;
        logic [5:0][3:0] previous_coarse;
        int start_coarse;
        uneven = steps_uneven;
        hold_lock();
        start_coarse = coarse[0];
        moves = 0;
        for (int i = 0; i < 4000; i++) begin
            previous_coarse = coarse;
            drift += (longer ? 0.03 : -0.03);
            @(negedge clk);
            changes = 0;
            for (int k = 0; k < 6; k++)
                if (coarse[k] != previous_coarse[k]) begin
                    changes++;
                    moves++;
                    if (int'(coarse[k]) - int'(previous_coarse[k]) != (longer ? -1 : 1))
                        fail("recentre: coarse step of the wrong size or sign");
                end
            if (changes > 1)
                fail("recentre: two segments moved on one edge");
            if (!lock || lol || state !== TRACK)
                fail($sformatf("recentre: lock %0b lol %0b state %0d", lock, lol, state));
        end
        if (moves < 6)
            fail($sformatf("recentre: only %0d coarse moves", moves));
        settle_check("recentre", 200);
        $display("recentre: coarse %0d to %0d, %0d moves, fine %0d to %0d, step %0d codes at boundary %0d",
                 start_coarse, coarse[0], moves, fine[0], fine[5], dut.step_q, dut.boundary_q);
    endtask

    // the line at coarse 0 and fine m longer than T: lol, no lock, no TRACK
    task automatic case_long_line();
        bit tracked = 1'b0, locked = 1'b0;
        base_delay = 700.0;
        cold_start();
        for (int i = 0; i < 400; i++) begin
            @(negedge clk);
            if (state === TRACK) tracked = 1'b1;
            if (lock) locked = 1'b1;
            if (coarse !== '0)
                fail($sformatf("long line: coarse %0d", coarse[0]));
        end
        if (tracked || locked || !lol)
            fail($sformatf("long line: TRACK %0b, lock %0b, lol %0b", tracked, locked, lol));
        restart = 1'b1;
        @(negedge clk);
        restart = 1'b0;
        if (lol)
            fail("long line: restart did not clear lol");
        repeat (20) @(negedge clk);
        if (!lol)
            fail("long line: lol not set again after restart");
    endtask

    // the line at coarse 0 and fine m shorter than T/2: the first q is 0 and must not be flagged
    task automatic case_short_line();
        base_delay = 300.0;
        cold_start();
        wait_lock(2000, "short line");
        if (lol)
            fail("short line: lol set");
        check_calibration("short line", 1'b0);
        settle_check("short line", 200);
    endtask

    // presets at a lock point where the dither toggles one segment
    task automatic case_dither(input int segment);
        logic [5:0] moved;
        logic [5:0][6:0] previous;
        use_line = 1'b1;
        pd_offset = 0.0;
        set_trims(0, 0, 0, 0, 0, 0);
        period = 6.0 * segment_delay(0, 9, 40) + 0.5 * lsb - trip_at(3) + segment * lsb;
        for (int i = 0; i < 8; i++) entered[i] = -1;
        start(40);
        load_check = 1'b1;
        wait_lock(100, "dither");
        settle_check("dither", 200);

        // the dither must toggle that segment alone
        moved = '0;
        for (int i = 0; i < 16; i++) begin
            previous = fine;
            @(negedge clk);
            for (int k = 0; k < 6; k++)
                if (fine[k] != previous[k]) moved[k] = 1'b1;
        end
        if (moved != 6'(1 << segment))
            fail($sformatf("dither: segments %06b toggled, expected segment %0d alone", moved,
                           segment + 1));
        $display("dither: segments %06b toggled", moved);
    endtask

    initial begin
        string name;
        if (!$value$plusargs("case=%s", name))
            name = "none";

        if (name == "reset") case_reset();
        else if (name == "gear") case_gear();
        else if (name == "lock") case_lock();
        else if (name == "guard_common") case_guard_common();
        else if (name == "guard_low") case_guard_low();
        else if (name == "lol_run") case_lol_run();
        else if (name == "range_high") case_range_end(1'b1);
        else if (name == "range_low") case_range_end(1'b0);
        else if (name == "alternating") pattern("alternating");
        else if (name == "1100") pattern("1100");
        else if (name == "111000") pattern("111000");
        else if (name == "random") pattern("random");
        else if (name == "cold_start") case_cold_start();
        else if (name == "dither_segment1") case_dither(0);
        else if (name == "dither_segment2") case_dither(1);
        else if (name == "dither_segment3") case_dither(2);
        else if (name == "dither_segment4") case_dither(3);
        else if (name == "dither_segment5") case_dither(4);
        else if (name == "dither_segment6") case_dither(5);
        else if (name == "trim_edge") case_trim_edge(TRIM_LIMIT + 0.5, 0.5 - TRIM_LIMIT, 1'b0);
        else if (name == "cal_fail_high") case_trim_edge(TRIM_LIMIT + 1.5, 0.5 - TRIM_LIMIT, 1'b1);
        else if (name == "cal_fail_low") case_trim_edge(TRIM_LIMIT - 0.5, -0.5 - TRIM_LIMIT, 1'b1);
        else if (name == "trim_centred") case_trim_centred();
        else if (name == "cal_fail_wide") case_trim_edge(60.0, 0.5, 1'b1);
        else if (name == "cal_off") case_cal_off();
        else if (name == "pd_offset_high") case_pd_offset(20.0);
        else if (name == "pd_offset_low") case_pd_offset(-20.0);
        else if (name == "coarse_top") case_coarse_top();
        else if (name == "boundary_short") case_coarse_boundary(4.0 * lsb);
        else if (name == "boundary_long") case_coarse_boundary(-4.0 * lsb);
        else if (name == "hold") case_hold();
        else if (name == "manual") case_manual();
        else if (name == "restart") case_restart();
        else if (name == "lol_relock") case_lol_relock();
        else if (name == "recentre_long") case_recentre(1'b1);
        else if (name == "recentre_short") case_recentre(1'b0);
        else if (name == "recentre_uneven_long") case_recentre(1'b1, 1'b1);
        else if (name == "recentre_uneven_short") case_recentre(1'b0, 1'b1);
        else if (name == "long_line") case_long_line();
        else if (name == "short_line") case_short_line();
        else fail({"unknown case ", name});

        $display("case %s: %0d errors", name, errors);
        if (errors == 0) $display("RESULT PASS");
        else $display("RESULT FAIL");
        $finish;
    end

endmodule
