`timescale 1ps / 1fs

module kawa_logic_tb;

    import kawa_pkg::*;

    localparam real STATIC_LIMIT = 12.0;
    localparam int PATTERN_DECISIONS = 25000;
    localparam int DITHER_CHANGES = 6;

    // state codes of kawa_ctrl
    localparam logic [2:0] RESET = 3'd0;
    localparam logic [2:0] COARSE = 3'd1;
    localparam logic [2:0] PDCAL = 3'd2;
    localparam logic [2:0] CAL = 3'd3;
    localparam logic [2:0] TRACK = 3'd4;

    // register map
    localparam logic [7:0] CTRL = 8'h00;
    localparam logic [7:0] STATUS = 8'h04;
    localparam logic [7:0] COARSE_REG = 8'h08;
    localparam logic [7:0] FINE0 = 8'h0C;
    localparam logic [7:0] TRIM0 = 8'h24;
    localparam logic [7:0] PD_TRIM = 8'h3C;
    localparam logic [7:0] LOCK_CFG = 8'h40;
    localparam logic [7:0] ID_REG = 8'h44;
    localparam logic [31:0] ID_VALUE = 32'h4B41_5701;

    // line and detector timing, ps
    localparam real REFBUF = 120.0;
    localparam real DIV_TOGGLE = 190.0;
    localparam real DIV_NOR = 110.0;
    localparam real DIV_BUFFER = 120.0;
    localparam real PD_BIAS = 200.0;
    localparam real PD_CLOCK_TO_Q = 300.0;
    localparam real PCLK_PERIOD = 27000.0;

    // run settings
    string case_name;
    real   period = 4444.444;
    real   table_delay [0:2047];
    real   offset [0:5];
    real   temp_scale = 1.0;
    real   pd_lsb = 2.505;
    real   pd_trip0 = -37.89;
    real   pd_offset = 0.0;
    real   pd_resolution = 1.0;
    bit    ref_on = 1'b1;
    bit    line_on = 1'b1;
    bit    pattern_on = 1'b0;
    bit    sharp_until_track = 1'b0;
    real   drift_step = 0.0;
    logic  pattern_q = 1'b0;
    int    seed = 7321;

    // dut
    logic            clk_core = 1'b0;
    logic            clk_phase = 1'b0;
    logic            rst_n = 1'b0;
    logic            q;
    logic            pclk = 1'b0;
    logic            presetn = 1'b0;
    logic            psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]      paddr = '0;
    logic [31:0]     pwdata = '0;
    logic [31:0]     prdata;
    logic            pready, pslverr;
    logic [5:0][3:0] coarse;
    logic [5:0][6:0] fine;
    logic            ld, cal;
    logic [6:0]      pd_sel_a, pd_sel_b;
    logic [4:0]      pd_trim;
    logic            lock;

    kawa_logic dut (.*);

    wire [2:0]       state = dut.state;
    wire [5:0][7:0]  trim = dut.trim;
    wire             core_lock = dut.core_lock;
    wire             core_lol = dut.lol;
    wire             cal_fail = dut.cal_fail;

    // checks
    int failures = 0;

    task automatic check(input bit good, input string message);
        if (!good) begin
            failures++;
            if (failures <= 12)
                $display("  FAIL %0.1f ns: %s", $realtime / 1000.0, message);
        end
    endtask

    // reference and div4
    logic ref_clk = 1'b0;
    logic div_first = 1'b0;
    logic div_second = 1'b0;

    always begin
        if (ref_on) begin
            ref_clk = 1'b1;
            #(period / 2.0);
            ref_clk = 1'b0;
            #(period / 2.0);
        end else
            #(period);
    end

    // div4 runs from the inverted launch buffer output, which the line gate does not stop.
    // clk_core is the NOR of the two toggles, high for one reference period in four, and
    // clk_phase is the buffered second toggle.
    logic buffered = 1'b0;

    always @(ref_clk) buffered <= #(REFBUF) ref_clk;
    always @(negedge buffered) div_first <= #(DIV_TOGGLE) !div_first;
    always @(posedge div_first) div_second <= #(DIV_TOGGLE) !div_second;
    always @(div_first or div_second) clk_core <= #(DIV_NOR) !(div_first || div_second);
    always @(div_second) clk_phase <= #(DIV_BUFFER) div_second;
    always #(PCLK_PERIOD / 2.0) pclk = !pclk;

    // line
    // Every segment latches its code while ld, its input and its output are
    // high, and an edge takes the delay of the code latched before it entered.
    logic [6:0]      tap = '0;
    logic [5:0]      segment_in;
    logic [5:0][3:0] loaded_coarse = '0;
    logic [5:0][6:0] loaded_fine = '0;
    logic            launch;

    always @(ref_clk) launch <= #(REFBUF) ref_clk && line_on;
    always @(launch) tap[0] = launch;

    function real table_at(input int coarse_code, input real fine_code);
        int low;
        real part;
        if (fine_code < 0.0) fine_code = 0.0;
        if (fine_code > 127.0) fine_code = 127.0;
        low = int'($floor(fine_code));
        if (low > 126) low = 126;
        part = fine_code - low;
        return table_delay[coarse_code * 128 + low] * (1.0 - part)
             + table_delay[coarse_code * 128 + low + 1] * part;
    endfunction

    function real segment_delay(input int k);
        if ((^{loaded_coarse[k], loaded_fine[k]}) === 1'bx)
            return 500.0;
        return table_at(loaded_coarse[k], loaded_fine[k]) * temp_scale + offset[k];
    endfunction

    function automatic real line_delay();
        real sum = 0.0;
        for (int k = 0; k < 6; k++)
            sum += segment_delay(k);
        return sum;
    endfunction

    genvar g;
    generate
        for (g = 0; g < 6; g++) begin : segment
            assign segment_in[g] = (cal === 1'b1) ? launch : tap[g];

            always @(segment_in[g])
                tap[g + 1] <= #(segment_delay(g)) segment_in[g];

            always @(ld or segment_in[g] or tap[g + 1] or coarse[g] or fine[g])
                if (ld === 1'b1 && segment_in[g] && tap[g + 1]) begin
                    loaded_coarse[g] = coarse[g];
                    loaded_fine[g] = fine[g];
                end
        end
    endgenerate

    // detector: a sampler with an offset and a resolution
    function logic pick(input logic [6:0] select);
        for (int i = 0; i < 7; i++)
            if (select == 7'(1 << i))
                return tap[i];
        return 1'b0;
    endfunction

    logic   mux_a, mux_b, path_a = 1'b0, path_b = 1'b0, q_detector = 1'b0;
    realtime last_b = 0;

    always @(tap or pd_sel_a) mux_a = pick(pd_sel_a);
    always @(tap or pd_sel_b) mux_b = pick(pd_sel_b);
    always @(mux_a) path_a <= #(PD_BIAS + pd_trip0 + int'(pd_trim) * pd_lsb) mux_a;
    always @(mux_b) path_b <= #(PD_BIAS + pd_offset) mux_b;
    always @(path_b) last_b = $realtime;

    always @(posedge path_a) begin : sampler
        realtime edge_time;
        logic value;
        edge_time = $realtime;
        #(pd_resolution / 2.0);
        if (last_b > edge_time - pd_resolution / 2.0)
            value = $random(seed) & 1;
        else
            value = path_b;
        q_detector <= #(PD_CLOCK_TO_Q - pd_resolution / 2.0) value;
    end

    assign q = pattern_on ? pattern_q : q_detector;

    // monitors on every clk_core edge
    bit   running = 1'b0;
    bit   spread_on = 1'b0;
    bit   decisions_on = 1'b0;
    int   decision_count = 0;
    logic [7:0] history;
    int   fewest_changes = 8;
    int   cycle = 0;
    bit   reset_seen = 1'b0;

    function automatic int common(input int k);
        return int'(fine[k]) - int'($signed(trim[k]));
    endfunction

    // static on purpose: these run on every core cycle and Icarus allocates
    // the frame of an automatic function on each call
    int codes [6];

    function int worst_spread();
        int worst, low, high;
        worst = 0;
        for (int a = 0; a < 6; a++) begin
            low = 1000;
            high = -1000;
            for (int b = a; b < 6; b++)
                if (coarse[b] == coarse[a] && fine[b] != 0 && fine[b] != 127) begin
                    codes[b] = int'(fine[b]) - int'($signed(trim[b]));
                    if (codes[b] < low) low = codes[b];
                    if (codes[b] > high) high = codes[b];
                end
            if (high - low > worst)
                worst = high - low;
            if (coarse == {6{coarse[0]}})
                break;
        end
        return worst;
    endfunction

    logic [5:0][3:0] last_coarse;
    logic [31:0]     pd_trim_seen = '0;
    bit              trim_watch = 1'b0;
    int last_fine_sum = 0;

    function int fine_sum();
        fine_sum = fine[0] + fine[1] + fine[2] + fine[3] + fine[4] + fine[5];
    endfunction

    always @(posedge clk_core) begin
        cycle++;
        #1;
        for (int k = 0; k < 6; k++)
            offset[k] += drift_step / 6.0;
        if (sharp_until_track && state === TRACK) begin
            pd_resolution = 1.0;
            sharp_until_track = 1'b0;
        end
        if (running) begin
            int spread;
            if ((^{coarse, fine, ld, cal, pd_sel_a, pd_sel_b, pd_trim, lock, state}) === 1'bx)
                check(1'b0, "unknown output");
            if (!$onehot(pd_sel_a) || !$onehot(pd_sel_b))
                check(1'b0, "detector select not one-hot");
            if (state === RESET)
                reset_seen = 1'b1;
            if (spread_on && state === TRACK) begin
                spread = worst_spread();
                if (spread > 1)
                    check(1'b0, $sformatf("codes less trims spread %0d", spread));
            end
            // a decision is an edge that moves the fine codes the way q says;
            // a re-centre starts the count again
            if (decisions_on && state === TRACK) begin
                int changes, moved;
                moved = fine_sum() - last_fine_sum;
                last_fine_sum += moved;
                if (coarse !== last_coarse)
                    decision_count = 0;
                else if (moved != 0 && (moved > 0) == (q === 1'b1)) begin
                    history = {history[6:0], q};
                    decision_count++;
                    changes = 0;
                    for (int i = 0; i < 7; i++)
                        changes += history[i] ^ history[i + 1];
                    if (decision_count >= 8 && changes < fewest_changes)
                        fewest_changes = changes;
                end
            end
        end
        if (decisions_on) begin
            if (state !== TRACK)
                last_fine_sum = fine_sum();
            last_coarse = coarse;
        end
        if (trim_watch && ^pd_trim !== 1'bx)
            pd_trim_seen[pd_trim] = 1'b1;
    end

    // a code that moves while ld is high can be loaded half changed
    localparam real LOAD_CLEARANCE = 0.9;
    realtime ld_fall = 0;

    always @(negedge ld) ld_fall = $realtime;

    always @(coarse or fine)
        if (running && ld === 1'b1)
            check(1'b0, "code changed while ld is high");
        else if (running && ref_on && $realtime - ld_fall < LOAD_CLEARANCE * period)
            check(1'b0, $sformatf("code changed %0.0f ps after ld fell", $realtime - ld_fall));

    // apb
    task automatic apb_write(input logic [7:0] address, input logic [31:0] data,
                             output logic error);
        @(posedge pclk);
        #1 psel = 1'b1;
        pwrite = 1'b1;
        paddr = address;
        pwdata = data;
        @(posedge pclk);
        #1 penable = 1'b1;
        @(posedge pclk);
        while (pready !== 1'b1) @(posedge pclk);
        error = pslverr;
        #1 psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
    endtask

    task automatic apb_read(input logic [7:0] address, output logic [31:0] data,
                            output logic error);
        @(posedge pclk);
        #1 psel = 1'b1;
        pwrite = 1'b0;
        paddr = address;
        @(posedge pclk);
        #1 penable = 1'b1;
        @(posedge pclk);
        while (pready !== 1'b1) @(posedge pclk);
        data = prdata;
        error = pslverr;
        #1 psel = 1'b0;
        penable = 1'b0;
    endtask

    task automatic write(input logic [7:0] address, input logic [31:0] data);
        logic error;
        apb_write(address, data, error);
        check(error === 1'b0, $sformatf("PSLVERR on a write to %02h", address));
    endtask

    task automatic read(input logic [7:0] address, output logic [31:0] data);
        logic error;
        apb_read(address, data, error);
        check(error === 1'b0, $sformatf("PSLVERR on a read of %02h", address));
    endtask

    // the snapshot path takes a few cycles of both clocks
    task automatic settle_registers();
        repeat (8) @(posedge clk_core);
        repeat (8) @(posedge pclk);
    endtask

    // set-up
    task automatic load_table(input string corner);
        int file, found;
        real value;
        file = $fopen($sformatf("table_%s.txt", corner), "r");
        if (file == 0) begin
            check(1'b0, $sformatf("no table for %s", corner));
            $finish;
        end
        for (int i = 0; i < 2048; i++) begin
            found = $fscanf(file, "%f", value);
            if (found != 1) begin
                check(1'b0, $sformatf("table for %s ends at %0d", corner, i));
                $finish;
            end
            table_delay[i] = value;
        end
        $fclose(file);

        // detector trip at trim code 0 and trim step, from the repeated-cycle race at the corner
        if (corner == "ss") begin
            pd_trip0 = -48.05;
            pd_lsb = 2.993;
        end else if (corner == "ff") begin
            pd_trip0 = -33.98;
            pd_lsb = 2.114;
        end else begin
            pd_trip0 = -37.89;
            pd_lsb = 2.505;
        end
    endtask

    task automatic set_offsets(input real o1, o2, o3, o4, o5, o6);
        offset[0] = o1;
        offset[1] = o2;
        offset[2] = o3;
        offset[3] = o4;
        offset[4] = o5;
        offset[5] = o6;
    endtask

    // the coarse code that the search should stop at, and its fine LSB at mid-range
    function automatic int lock_coarse();
        int found = 0;
        for (int c = 0; c < 16; c++)
            if (6.0 * table_at(c, GUARD) * temp_scale < period)
                found = c;
        return found;
    endfunction

    function automatic real lsb_at(input int c);
        return (table_at(c, 80) - table_at(c, 48)) / 32.0 * temp_scale;
    endfunction

    task automatic reset_both();
        running = 1'b0;
        rst_n = 1'b0;
        presetn = 1'b0;
        repeat (3) @(posedge clk_core);
        repeat (3) @(posedge pclk);
        #(1234.5);
        rst_n = 1'b1;
        presetn = 1'b1;
        running = 1'b1;
        reset_seen = 1'b0;
    endtask

    task automatic wait_lock(input int limit, output int cycles);
        cycles = 0;
        while (lock !== 1'b1 && cycles < limit) begin
            @(posedge clk_core);
            cycles++;
        end
    endtask

    // mean line error over a run of core cycles
    task automatic line_error(input int count, output real mean, output real worst);
        real sum = 0.0, error;
        worst = 0.0;
        for (int i = 0; i < count; i++) begin
            @(posedge clk_core);
            error = line_delay() - period;
            sum += error;
            if (error > worst || -error > worst)
                worst = error < 0 ? -error : error;
        end
        mean = sum / count;
    endtask

    // lock from reset, then hold lock with the static error in limit and
    // enough sign changes in the decisions
    task automatic cold_lock(input string label, input int after, output bit locked);
        int cycles;
        real mean, worst;
        reset_both();
        spread_on = 1'b1;
        wait_lock(6000, cycles);
        locked = lock === 1'b1;
        check(locked, $sformatf("%s: no lock in %0d core cycles (state %0d)", label, cycles, state));
        if (!locked)
            return;
        $display("  %s: lock after %0d core cycles, coarse %0d, trims %0d %0d %0d %0d %0d %0d, cal_fail %0d",
                 label, cycles, coarse[0], $signed(trim[0]), $signed(trim[1]), $signed(trim[2]),
                 $signed(trim[3]), $signed(trim[4]), $signed(trim[5]), cal_fail);
        reset_seen = 1'b0;
        last_fine_sum = fine_sum();
        last_coarse = coarse;
        decisions_on = 1'b1;
        decision_count = 0;
        fewest_changes = 8;
        line_error(after, mean, worst);
        decisions_on = 1'b0;
        $display("  %s: line error mean %0.2f ps, worst %0.2f ps, fewest sign changes in 8 decisions %0d",
                 label, mean, worst, fewest_changes);
        check(mean <= STATIC_LIMIT && mean >= -STATIC_LIMIT,
              $sformatf("%s: static error %0.2f ps", label, mean));
        // decisions inside the detector's resolution are random and can make a
        // 1100 dither, so the count is only held with a sharp detector
        if (pd_resolution == 0.0)
            check(fewest_changes >= 4,
                  $sformatf("%s: %0d sign changes in 8 decisions", label, fewest_changes));
        check(lock === 1'b1 && core_lol === 1'b0, $sformatf("%s: lock lost in steady dither", label));
        check(!reset_seen, $sformatf("%s: back in RESET after lock", label));
    endtask

    // a line longer than T at coarse 0 and fine m must be flagged with lol and never locked
    task automatic too_long(input string label);
        bit tracked = 1'b0, locked = 1'b0;
        reset_both();
        spread_on = 1'b1;
        for (int i = 0; i < 2000; i++) begin
            @(posedge clk_core);
            if (state === TRACK) tracked = 1'b1;
            if (lock === 1'b1) locked = 1'b1;
        end
        $display("  %s: line %0.1f ps at coarse 0 and fine %0d, T %0.1f ps: lol %0d, TRACK %0d, lock %0d",
                 label, 6.0 * table_at(0, GUARD) * temp_scale, GUARD, period, core_lol, tracked, locked);
        check(core_lol === 1'b1, $sformatf("%s: no lol with the line longer than T at minimum delay", label));
        check(!tracked && !locked, $sformatf("%s: TRACK or lock with the line longer than T", label));
    endtask

    // cases
    task automatic case_cold(input string corner, input real mhz);
        bit locked;
        string label;
        load_table(corner);
        period = 1.0e6 / mhz;
        set_offsets(0, 0, 0, 0, 0, 0);
        label = $sformatf("%s %0.0f MHz", corner, mhz);
        if (6.0 * table_at(0, GUARD) * temp_scale > period) begin
            too_long(label);
            return;
        end
        cold_lock(label, 256, locked);
        if (locked)
            for (int k = 0; k < 6; k++)
                check($signed(trim[k]) <= 1 && $signed(trim[k]) >= -1,
                      $sformatf("trim %0d is %0d with matched segments", k + 1, $signed(trim[k])));
    endtask

    task automatic case_offsets(input real sign);
        bit locked;
        int c;
        real lsb, expected, mean;
        load_table("tt");
        period = 1.0e6 / 225.0;
        set_offsets(12 * sign, -12 * sign, 12 * sign, -12 * sign, 12 * sign, -12 * sign);
        c = lock_coarse();
        lsb = lsb_at(c);
        cold_lock($sformatf("offsets %0s12 ps", sign > 0 ? "+" : "-"), 256, locked);
        if (!locked)
            return;
        // trims against segment 1, less their mean
        mean = 0.0;
        for (int k = 0; k < 6; k++)
            mean += (offset[0] - offset[k]) / lsb / 6.0;
        expected = 0.0;
        for (int k = 0; k < 6; k++)
            if ((offset[0] - offset[k]) / lsb - mean > expected)
                expected = (offset[0] - offset[k]) / lsb - mean;
            else if (mean - (offset[0] - offset[k]) / lsb > expected)
                expected = mean - (offset[0] - offset[k]) / lsb;
        if (expected > TRIM_LIMIT + 1)
            check(cal_fail === 1'b1, $sformatf("expected trims of %0.1f LSB but no cal_fail", expected));
        else if (expected < TRIM_LIMIT - 1)
            check(cal_fail === 1'b0, $sformatf("cal_fail with trims of %0.1f LSB", expected));
        if (cal_fail === 1'b0)
            for (int k = 0; k < 6; k++) begin
                real want;
                want = (offset[0] - offset[k]) / lsb - mean;
                check($signed(trim[k]) - want <= 1.5 && want - $signed(trim[k]) <= 1.5,
                      $sformatf("trim %0d is %0d, expected %0.1f", k + 1, $signed(trim[k]), want));
            end
        else
            check(trim == '0, "trims not zero after cal_fail");
    endtask

    task automatic case_boundary(input real side);
        bit locked;
        int c;
        real lsb;
        load_table("tt");
        // the coarse code nearest 225 MHz, with the line at its guard code one LSB a segment off T
        c = 0;
        for (int i = 0; i < 16; i++)
            if (6.0 * table_at(i, GUARD) < 1.0e6 / 225.0)
                c = i;
        lsb = (table_at(c, GUARD + 16) - table_at(c, GUARD)) / 16.0;
        period = 6.0 * (table_at(c, GUARD) + side * lsb);
        set_offsets(0, 0, 0, 0, 0, 0);
        $display("  boundary at coarse %0d: %0.2f MHz", c, 1.0e6 / period);
        cold_lock(side > 0 ? "line one LSB short at the boundary" : "line one LSB long at the boundary",
                  256, locked);
        // the search runs before PDCAL, with the detector's own trip, and re-centre can
        // leave the segments on both sides of the boundary
        if (locked)
            $display("  boundary: coarse %0d %0d %0d %0d %0d %0d", coarse[0], coarse[1], coarse[2],
                     coarse[3], coarse[4], coarse[5]);
        if (locked)
            for (int k = 0; k < 6; k++)
                check(coarse[k] == c || coarse[k] == c - 1,
                      $sformatf("segment %0d locked at coarse %0d", k + 1, coarse[k]));
    endtask

    task automatic case_saturation();
        int cycles;
        bit wrapped = 1'b0, reached = 1'b0;
        real short;
        load_table("ff");
        period = 5000.0;
        // the line at coarse 15 stays 30 ps short of T, so q never falls
        short = (period - 30.0) / 6.0 - table_at(15, 127 - GUARD);
        set_offsets(short, short, short, short, short, short);
        reset_both();
        cycles = 0;
        while (cycles < 400 && !(reached && state !== COARSE && state !== RESET)) begin
            @(posedge clk_core);
            #2;
            cycles++;
            if (coarse[0] == 4'd15)
                reached = 1'b1;
            if (reached && state === COARSE && coarse[0] != 4'd15)
                wrapped = 1'b1;
        end
        $display("  saturation: coarse %0d, state %0d after %0d core cycles", coarse[0], state, cycles);
        check(reached, "coarse 15 never reached with q held at 1");
        check(!wrapped, "coarse search wrapped past 15");
        check(state !== COARSE && state !== RESET, "search did not stop at coarse 15");
    endtask

    task automatic case_pattern(input string name);
        bit locked, value;
        int decisions, run = 0;
        load_table("tt");
        period = 1.0e6 / 225.0;
        set_offsets(3, -2, 1, -3, 2, -1);
        cold_lock(name, 16, locked);
        if (!locked)
            return;
        // the line stops and the pattern drives q
        line_on = 1'b0;
        pattern_on = 1'b1;
        for (decisions = 0; decisions < PATTERN_DECISIONS; decisions++) begin
            int low = 1000, high = -1000;
            if (name == "alternating")
                value = decisions % 2 == 0;
            else if (name == "1100")
                value = decisions % 4 < 2;
            else if (name == "111000")
                value = decisions % 6 < 3;
            else begin
                for (int k = 0; k < 6; k++) begin
                    if (common(k) < low) low = common(k);
                    if (common(k) > high) high = common(k);
                end
                value = $random(seed) & 1;
                if (high > 100) value = 1'b0;
                if (low < 27) value = 1'b1;
                // a run of 16 equal decisions is a loss of lock by rule
                run = (decisions > 0 && value == pattern_q) ? run + 1 : 1;
                if (run >= 15 && low >= 27 && high <= 100) begin
                    value = !value;
                    run = 1;
                end
            end
            @(negedge clk_core);
            pattern_q = value;
            if (name != "random" && (state !== TRACK || core_lol === 1'b1)) begin
                check(1'b0, $sformatf("%s left TRACK or set lol after %0d decisions", name, decisions));
                break;
            end
        end
        $display("  %s: %0d decisions", name, decisions);
        pattern_on = 1'b0;
        line_on = 1'b1;
    endtask

    task automatic case_dither();
        bit locked;
        load_table("tt");
        set_offsets(0, 0, 0, 0, 0, 0);
        // a slow drift of 0.02 ps a decision walks the pointer over every segment
        pd_resolution = 0.0;
        drift_step = 0.02;
        for (int mhz = 200; mhz <= 250; mhz += 25) begin
            period = 1.0e6 / mhz;
            set_offsets(0, 0, 0, 0, 0, 0);
            cold_lock($sformatf("dither at %0d MHz", mhz), 800, locked);
            check(!locked || fewest_changes >= DITHER_CHANGES,
                  $sformatf("dither at %0d MHz: %0d sign changes in 8 decisions", mhz, fewest_changes));
        end
        drift_step = 0.0;
    endtask

    task automatic case_hold_manual(input bit manual);
        bit locked, changed = 1'b0, reset_after = 1'b0;
        logic [5:0][3:0] frozen_coarse;
        logic [5:0][6:0] frozen_fine, tracked_fine;
        logic [31:0] data;
        int cycles;
        load_table("tt");
        period = 1.0e6 / 225.0;
        set_offsets(0, 0, 0, 0, 0, 0);
        cold_lock(manual ? "manual" : "hold", 64, locked);
        if (!locked)
            return;
        frozen_coarse = coarse;
        frozen_fine = fine;
        tracked_fine = fine;
        if (manual) begin
            // segment 3 written at fine 0
            frozen_fine[2] = 7'd0;
            write(COARSE_REG, frozen_coarse[0]);
            for (int k = 0; k < 6; k++)
                write(FINE0 + 8'(4 * k), frozen_fine[k]);
            write(CTRL, 2);
        end else
            write(CTRL, 1);
        repeat (20) @(posedge clk_core);
        check(state === 3'd5, "HOLD not entered");
        // tracking runs until the mode reaches clk_core, so hold freezes the codes of that edge
        if (!manual) begin
            frozen_coarse = coarse;
            frozen_fine = fine;
        end
        reset_seen = 1'b0;

        // frozen for 1000 cycles
        for (int i = 0; i < 1000; i++) begin
            @(posedge clk_core);
            #2;
            if (coarse !== frozen_coarse || fine !== frozen_fine)
                changed = 1'b1;
        end
        check(!changed, "codes moved while frozen");
        check(!reset_seen, "RESET while frozen");
        if (!manual)
            check(lock === 1'b1, "lock lost in hold with the line unchanged");

        // the line 20 ps long
        for (int k = 0; k < 6; k++)
            offset[k] += 20.0 / 6.0;
        cycles = 0;
        while (core_lol !== 1'b1 && cycles < 500) begin
            @(posedge clk_core);
            #2;
            cycles++;
            if (coarse !== frozen_coarse || fine !== frozen_fine)
                changed = 1'b1;
        end
        $display("  lol %0d core cycles after the line moved 20 ps", cycles);
        check(core_lol === 1'b1, "no lol with the line 20 ps long");
        check(lock === 1'b0, "lock high with the line 20 ps long");
        check(!changed, "codes moved after the line moved");
        check(!reset_seen, "RESET after the line moved");
        settle_registers();
        read(STATUS, data);
        check(data[1] === 1'b1, "STATUS.lol not set");

        // release
        // segment 3 gets its tracked code back before release, as software would
        if (manual) begin
            write(FINE0 + 8, tracked_fine[2]);
            settle_registers();
        end
        write(CTRL, 0);
        cycles = 0;
        while (state !== TRACK && cycles < 100) begin
            @(posedge clk_core);
            cycles++;
        end
        check(state === TRACK, "TRACK not resumed after release");
        check(coarse[0] === frozen_coarse[0], "coarse changed on release");
        repeat (200) @(posedge clk_core);
        check(!reset_seen, "RESET after release");
        write(STATUS, 32'h2);
        settle_registers();
        read(STATUS, data);
        check(data[1] === 1'b0, "STATUS.lol not cleared");
    endtask

    task automatic case_ramp();
        bit locked, lost = 1'b0;
        int start_coarse, steps = 5000;
        real lost_at;
        real mean, worst, error, ramp_worst = 0.0;
        int moves = 0;
        logic [5:0][3:0] previous;
        load_table("tt");
        period = 5000.0;
        set_offsets(0, 0, 0, 0, 0, 0);
        temp_scale = 1.0 + 0.002 * (-40.0 - 25.0);
        cold_lock("ramp start at -40 C", 64, locked);
        if (!locked)
            return;
        start_coarse = coarse[0];
        reset_seen = 1'b0;
        for (int i = 0; i < steps; i++) begin
            previous = coarse;
            @(posedge clk_core);
            temp_scale = 1.0 + 0.002 * (-40.0 + 165.0 * i / steps - 25.0);
            error = line_delay() - period;
            if (error > ramp_worst || -error > ramp_worst)
                ramp_worst = error < 0 ? -error : error;
            for (int k = 0; k < 6; k++)
                if (coarse[k] != previous[k])
                    moves++;
            if (lock !== 1'b1 && !lost) begin
                lost = 1'b1;
                lost_at = -40.0 + 165.0 * i / steps;
                $display("  ramp: lock fell at %0.1f C, coarse %0d %0d %0d %0d %0d %0d, fine %0d %0d %0d %0d %0d %0d",
                         lost_at, coarse[0], coarse[1], coarse[2], coarse[3], coarse[4], coarse[5],
                         fine[0], fine[1], fine[2], fine[3], fine[4], fine[5]);
            end
        end
        line_error(64, mean, worst);
        $display("  ramp: coarse %0d at -40 C, %0d %0d %0d %0d %0d %0d at 125 C, line error %0.2f ps",
                 start_coarse, coarse[0], coarse[1], coarse[2], coarse[3], coarse[4], coarse[5], mean);
        $display("  ramp: %0d re-centres, worst line error %0.1f ps, last step %0d codes at boundary %0d",
                 moves, ramp_worst, dut.ctrl.step_q, dut.ctrl.boundary_q);
        check(!lost, "lock fell during the ramp");
        check(!reset_seen, "RESET during the ramp");
        check(coarse[0] < start_coarse, "coarse did not follow the ramp");
        check(mean <= STATIC_LIMIT && mean >= -STATIC_LIMIT, $sformatf("static error %0.2f ps at 125 C", mean));
        temp_scale = 1.0;
    endtask

    task automatic case_pd_offset(input real value);
        bit locked;
        load_table("tt");
        period = 1.0e6 / 225.0;
        set_offsets(0, 0, 0, 0, 0, 0);
        pd_offset = value;
        cold_lock($sformatf("detector offset %0.0f ps", value), 256, locked);
        $display("  pd_trim %0d", pd_trim);
        pd_offset = 0.0;
    endtask

    task automatic case_cal_fail();
        bit locked;
        logic [31:0] data;
        load_table("tt");
        period = 1.0e6 / 225.0;
        set_offsets(0, 0, 0, 40, 0, 0);
        cold_lock("segment 4 40 ps slow", 256, locked);
        check(cal_fail === 1'b1, "cal_fail not set");
        check(trim == '0, "trims not zero");
        settle_registers();
        read(STATUS, data);
        check(data[2] === 1'b1 && data[0] === lock, "STATUS does not show cal_fail and lock");
    endtask

    task automatic case_threshold(input real codes);
        bit locked;
        int c;
        bit expected_fail;
        load_table("tt");
        period = 1.0e6 / 225.0;
        set_offsets(0, 0, 0, 0, 0, 0);
        c = lock_coarse();
        // segment 3 short and segment 5 long by the given codes of their own side of code 64;
        // the detector is sharp until TRACK so that no random race moves a trim by one
        offset[2] = -codes * (table_at(c, 80) - table_at(c, 64)) / 16.0;
        offset[4] = codes * (table_at(c, 64) - table_at(c, 48)) / 16.0;
        pd_resolution = 0.0;
        sharp_until_track = 1'b1;
        expected_fail = codes > TRIM_LIMIT;
        cold_lock($sformatf("trims of %0.1f LSB", codes), 64, locked);
        check(cal_fail === expected_fail, $sformatf("cal_fail %0d with trims of %0.1f LSB", cal_fail, codes));
        if (!expected_fail)
            check($signed(trim[2]) == TRIM_LIMIT && $signed(trim[4]) == -TRIM_LIMIT,
                  $sformatf("trims %0d and %0d", $signed(trim[2]), $signed(trim[4])));
    endtask

    task automatic case_ref_loss();
        bit locked;
        logic [31:0] data;
        int cycles;
        load_table("tt");
        period = 1.0e6 / 225.0;
        set_offsets(0, 0, 0, 0, 0, 0);
        cold_lock("before reference loss", 64, locked);
        if (!locked)
            return;
        running = 1'b0;
        ref_on = 1'b0;
        #(4000000);
        check(lock === 1'b0, "lock still high 4 us after the reference stopped");
        read(STATUS, data);
        check(data[3] === 1'b1 && data[0] === 1'b0, "STATUS does not show the reference loss");
        ref_on = 1'b1;
        running = 1'b1;
        wait_lock(2000, cycles);
        check(lock === 1'b1, "lock not back after the reference returned");
        settle_registers();
        read(STATUS, data);
        check(data[3] === 1'b0, "STATUS.ref_lost still set");
    endtask

    task automatic case_reset_mid();
        bit locked;
        load_table("tt");
        period = 1.0e6 / 225.0;
        set_offsets(0, 0, 0, 0, 0, 0);
        cold_lock("first lock", 64, locked);
        #(3333.3);
        rst_n = 1'b0;
        #1;
        check(lock === 1'b0, "lock high in reset");
        repeat (4) @(posedge clk_core);
        #1;
        check(state === RESET && lock === 1'b0 && cal === 1'b0,
              "outputs not at their reset values");
        rst_n = 1'b1;
        reset_seen = 1'b0;
        cold_lock_after_release(locked);
    endtask

    task automatic cold_lock_after_release(output bit locked);
        int cycles;
        real mean, worst;
        wait_lock(6000, cycles);
        locked = lock === 1'b1;
        check(locked, "no lock after the reset in operation");
        if (!locked)
            return;
        line_error(64, mean, worst);
        check(mean <= STATIC_LIMIT && mean >= -STATIC_LIMIT, $sformatf("static error %0.2f ps", mean));
    endtask

    task automatic case_registers();
        bit locked;
        logic [31:0] data;
        load_table("tt");
        period = 1.0e6 / 225.0;
        set_offsets(0, 0, 0, 0, 0, 0);

        // reset values
        reset_both();
        read(CTRL, data);
        check(data === 32'h0, $sformatf("CTRL resets to %08h", data));
        read(LOCK_CFG, data);
        check(data === 32'h4, $sformatf("LOCK_CFG resets to %08h", data));
        read(ID_REG, data);
        check(data === ID_VALUE, $sformatf("ID reads %08h", data));
        cold_lock_after_release(locked);
        if (!locked)
            return;

        // hold, then every code register against the outputs
        write(CTRL, 1);
        pd_trim_seen = '0;
        trim_watch = 1'b1;
        settle_registers();
        read(CTRL, data);
        check(data === 32'h1, $sformatf("CTRL reads %08h after writing hold", data));
        read(STATUS, data);
        check(data[6:4] === state && data[0] === lock && data[2] === cal_fail,
              $sformatf("STATUS reads %08h", data));
        read(COARSE_REG, data);
        check(data === {8'd0, coarse}, $sformatf("COARSE reads %08h", data));
        for (int k = 0; k < 6; k++) begin
            read(FINE0 + 8'(4 * k), data);
            check(data === {25'd0, fine[k]}, $sformatf("FINE%0d reads %08h", k, data));
            read(TRIM0 + 8'(4 * k), data);
            check(data === {24'd0, trim[k]}, $sformatf("TRIM%0d reads %08h", k, data));
        end
        // the shadow tracker moves the detector trim in hold
        read(PD_TRIM, data);
        check(data < 32 && pd_trim_seen[data[4:0]], $sformatf("PD_TRIM reads %08h", data));

        // writable fields reach the core
        write(LOCK_CFG, 32'h9);
        read(LOCK_CFG, data);
        check(data === 32'h9, $sformatf("LOCK_CFG reads %08h", data));
        write(CTRL, 32'h5);
        settle_registers();
        check(dut.lol_window === 4'd9 && dut.cal_off === 1'b1 && dut.mode === 2'd1,
              "LOCK_CFG or CTRL did not reach clk_core");
        write(CTRL, 32'h7);
        read(CTRL, data);
        check(data === 32'h5, "reserved mode 3 was taken");
        write(COARSE_REG, 32'hB);
        for (int k = 0; k < 6; k++)
            write(FINE0 + 8'(4 * k), 32'(10 + k));
        settle_registers();
        check(dut.manual_coarse === 4'hB, "manual coarse did not reach clk_core");
        for (int k = 0; k < 6; k++)
            check(dut.manual_fine[k] === 7'(10 + k), $sformatf("manual fine %0d did not reach clk_core", k));

        // read-only registers ignore writes
        write(TRIM0, 32'hFF);
        write(ID_REG, 32'h0);
        read(ID_REG, data);
        check(data === ID_VALUE, "ID written");

        // restart runs the sequence again
        write(CTRL, 32'h0);
        write(LOCK_CFG, 32'h4);
        reset_seen = 1'b0;
        write(CTRL, 32'h8);
        repeat (8) @(posedge clk_core);
        check(reset_seen, "restart did not pass through RESET");
        read(CTRL, data);
        check(data === 32'h0, "CTRL.restart reads back set");
        cold_lock_after_release(locked);

        // apb reset alone
        presetn = 1'b0;
        repeat (2) @(posedge pclk);
        presetn = 1'b1;
        read(LOCK_CFG, data);
        check(data === 32'h4, "LOCK_CFG not reset by presetn");
    endtask

    task automatic case_unmapped();
        logic [31:0] data;
        logic error;
        logic [7:0] addresses [0:4];
        addresses[0] = 8'h48;
        addresses[1] = 8'h4C;
        addresses[2] = 8'h80;
        addresses[3] = 8'hFC;
        addresses[4] = 8'h02;
        load_table("tt");
        reset_both();
        for (int i = 0; i < 5; i++) begin
            apb_read(addresses[i], data, error);
            check(error === 1'b1, $sformatf("no PSLVERR reading %02h", addresses[i]));
            check(data === 32'h0, $sformatf("data %08h reading %02h", data, addresses[i]));
            apb_write(addresses[i], 32'hFFFF_FFFF, error);
            check(error === 1'b1, $sformatf("no PSLVERR writing %02h", addresses[i]));
        end
        read(CTRL, data);
        check(data === 32'h0, "an unmapped write changed CTRL");
        read(LOCK_CFG, data);
        check(data === 32'h4, "an unmapped write changed LOCK_CFG");
        for (int a = 0; a <= 8'h44; a += 4) begin
            apb_read(8'(a), data, error);
            check(error === 1'b0, $sformatf("PSLVERR reading mapped %02h", a));
        end
    endtask

    initial begin
        for (int k = 0; k < 6; k++)
            offset[k] = 0.0;
        if (!$value$plusargs("case=%s", case_name)) begin
            $display("no +case given");
            $finish;
        end
        if (case_name == "cold_tt_200")
            case_cold("tt", 200.0);
        else if (case_name == "cold_tt_225")
            case_cold("tt", 225.0);
        else if (case_name == "cold_tt_250")
            case_cold("tt", 250.0);
        else if (case_name == "cold_ss_200")
            case_cold("ss", 200.0);
        else if (case_name == "cold_ss_225")
            case_cold("ss", 225.0);
        else if (case_name == "cold_ss_250")
            case_cold("ss", 250.0);
        else if (case_name == "cold_ff_200")
            case_cold("ff", 200.0);
        else if (case_name == "cold_ff_225")
            case_cold("ff", 225.0);
        else if (case_name == "cold_ff_250")
            case_cold("ff", 250.0);
        else if (case_name == "offsets_plus")
            case_offsets(1.0);
        else if (case_name == "offsets_minus")
            case_offsets(-1.0);
        else if (case_name == "boundary_short")
            case_boundary(1.0);
        else if (case_name == "boundary_long")
            case_boundary(-1.0);
        else if (case_name == "saturation_ff_200")
            case_saturation();
        else if (case_name == "pattern_alternating")
            case_pattern("alternating");
        else if (case_name == "pattern_1100")
            case_pattern("1100");
        else if (case_name == "pattern_111000")
            case_pattern("111000");
        else if (case_name == "pattern_random")
            case_pattern("random");
        else if (case_name == "dither")
            case_dither();
        else if (case_name == "hold")
            case_hold_manual(1'b0);
        else if (case_name == "manual")
            case_hold_manual(1'b1);
        else if (case_name == "temperature_ramp")
            case_ramp();
        else if (case_name == "pd_offset_plus40")
            case_pd_offset(40.0);
        else if (case_name == "pd_offset_minus40")
            case_pd_offset(-40.0);
        else if (case_name == "cal_fail")
            case_cal_fail();
        else if (case_name == "threshold_inside")
            case_threshold(TRIM_LIMIT - 0.3);
        else if (case_name == "threshold_outside")
            case_threshold(TRIM_LIMIT + 1.3);
        else if (case_name == "reference_loss")
            case_ref_loss();
        else if (case_name == "reset_mid")
            case_reset_mid();
        else if (case_name == "registers")
            case_registers();
        else if (case_name == "unmapped")
            case_unmapped();
        else
            check(1'b0, $sformatf("unknown case %s", case_name));
        $display("case %s: %0d failed checks", case_name, failures);
        $finish;
    end

endmodule
