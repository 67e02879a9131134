`timescale 1ns / 1ps

module kawa_ctrl_tb;

    localparam int GUARD = 12;
    localparam int PATTERN_DECISIONS = 100000;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic q;

    logic [3:0]      preset_coarse;
    logic [5:0][6:0] preset_fine;
    logic [5:0][7:0] preset_trim;
    logic [4:0]      preset_pd_trim;

    logic [5:0][3:0] coarse;
    logic [5:0][6:0] fine;
    logic [6:0]      pd_sel_a, pd_sel_b;
    logic [4:0]      pd_trim;
    logic            cal, lock, lol;

    kawa_ctrl #(.GUARD(GUARD)) dut (
        .clk            (clk),
        .rst_n          (rst_n),
        .q              (q),
        .preset_coarse  (preset_coarse),
        .preset_fine    (preset_fine),
        .preset_trim    (preset_trim),
        .preset_pd_trim (preset_pd_trim),
        .coarse         (coarse),
        .fine           (fine),
        .pd_sel_a       (pd_sel_a),
        .pd_sel_b       (pd_sel_b),
        .pd_trim        (pd_trim),
        .cal            (cal),
        .lock           (lock),
        .lol            (lol)
    );

    // clk_core at 62.5 MHz
    always #8 clk = ~clk;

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
        logic [87:0] all_outputs;
        all_outputs = {coarse, fine, pd_sel_a, pd_sel_b, pd_trim, cal, lock, lol};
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
        q = 1'b0;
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
        if (fine !== preset_fine)
            fail("fine codes are not the presets after reset");
        for (int k = 0; k < 6; k++)
            if (coarse[k] !== preset_coarse)
                fail($sformatf("coarse %0d is not the preset", k + 1));
        if (pd_trim !== preset_pd_trim || pd_sel_a !== 7'b0000001 || pd_sel_b !== 7'b1000000
            || cal !== 1'b0 || lock !== 1'b0 || lol !== 1'b0)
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
        q = value;
        @(negedge clk);
        moved = common_sum() - start_sum;
        if (!at_range_end() && moved != (value ? steps : -steps))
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
        q = 1'bx;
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
        // segment 4 trimmed -6: its actual code sits at 8, inside the guard,
        // while the common code is 14
        set_trims(0, 0, 0, -6, 0, 0);
        start(14);
        dither(30);
        if (fine[3] >= GUARD)
            fail("guard case: segment 4 not inside the guard");
        if (!lock)
            fail("guard case: lock did not rise with the common code at 14");
    endtask

    task automatic case_guard_low();
        set_trims(0, 0, 0, -6, 0, 0);
        start(11);
        dither(30);
        if (lock)
            fail("lock rose with the common code at 11, inside the guard");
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
        if (!lol || lock)
            fail("run case: 16 equal decisions did not set lol and clear lock");
        dither(30);
        if (!lol || lock)
            fail("run case: lol not sticky");
    endtask

    task automatic case_range_end(input bit up);
        set_trims(up ? 5 : -5, 0, 0, 0, 0, 0);
        start(up ? 110 : 17);
        for (int i = 0; i < 80; i++) begin
            logic [5:0][6:0] previous;
            bit expected;
            previous = fine;
            expected = lol || at_range_end();
            decide(up);
            if (lol !== expected)
                fail($sformatf("range end: lol %0b after decision %0d, expected %0b",
                               lol, i, expected));
            for (int k = 0; k < 6; k++)
                if (up ? fine[k] < previous[k] : fine[k] > previous[k])
                    fail($sformatf("range end: segment %0d wrapped", k + 1));
        end
        for (int k = 0; k < 6; k++)
            if (fine[k] != (up ? 7'd127 : 7'd0))
                fail($sformatf("range end: segment %0d not saturated", k + 1));
        if (!lol || lock)
            fail("range end: lol not set");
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
        else fail({"unknown case ", name});

        $display("case %s: %0d errors", name, errors);
        if (errors == 0) $display("RESULT PASS");
        else $display("RESULT FAIL");
        $finish;
    end

endmodule
