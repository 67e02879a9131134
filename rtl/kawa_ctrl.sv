module kawa_ctrl
    import kawa_pkg::*;
(
    input  logic            clk,
    input  logic            clk_phase,
    input  logic            rst_n,
    input  logic            q,
    input  logic [1:0]      mode,
    input  logic            cal_off,
    input  logic            restart,
    input  logic [3:0]      manual_coarse,
    input  logic [5:0][6:0] manual_fine,
    input  logic [3:0]      lol_window,
    input  logic            preset_track,
    input  logic [3:0]      preset_coarse,
    input  logic [5:0][6:0] preset_fine,
    input  logic [5:0][7:0] preset_trim,
    input  logic [4:0]      preset_pd_trim,
    output logic [5:0][3:0] coarse,
    output logic [5:0][6:0] fine,
    output logic            ld,
    output logic            cal,
    output logic [6:0]      pd_sel_a,
    output logic [6:0]      pd_sel_b,
    output logic [4:0]      pd_trim,
    output logic            lock,
    output logic            lol,
    output logic            cal_fail,
    output logic [2:0]      state,
    output logic [5:0][7:0] trim
);

    localparam int SEGMENTS = 6;
    localparam logic [6:0] FINE_MAX = 7'd127;
    localparam logic [6:0] FINE_MID = 7'd64;
    localparam logic [3:0] COARSE_MAX = 4'd15;
    localparam logic [4:0] PD_MID = 5'd16;
    localparam int RUN_LIMIT = 16;
    localparam int WINDOW = 8;
    localparam int MIN_CHANGES = 4;
    localparam logic [6:0] GUARD_CODE = 7'(GUARD);
    localparam logic [6:0] END_MARGIN = 7'(2 + GEAR_STEPS);
    localparam logic signed [9:0] COMMON_LOW  = 10'(GUARD);
    localparam logic signed [9:0] COMMON_HIGH = 10'(127 - GUARD);

    localparam logic [6:0] TAP0 = 7'b0000001;
    localparam logic [6:0] TAP1 = 7'b0000010;
    localparam logic [6:0] TAP4 = 7'b0010000;
    localparam logic [6:0] TAP6 = 7'b1000000;

    localparam logic [1:0] MODE_HOLD   = 2'd1;
    localparam logic [1:0] MODE_MANUAL = 2'd2;

    // step measurement follows the five trim searches
    localparam logic [2:0] STEP_INDEX = 3'd5;

    typedef enum logic [2:0] {
        RESET  = 3'd0,
        COARSE = 3'd1,
        PDCAL  = 3'd2,
        CAL    = 3'd3,
        TRACK  = 3'd4,
        HOLD   = 3'd5
    } state_t;

    typedef enum logic [1:0] {
        SOLO_IDLE   = 2'd0,
        SOLO_START  = 2'd1,
        SOLO_GEARED = 2'd2,
        SOLO_FINAL  = 2'd3
    } solo_t;

    // release synchroniser
    logic [1:0] release_sync;
    logic       run;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};

    assign run = release_sync[1];

    // q comes from the detector's SR latch and is sampled directly. clk rises
    // about T/2 + t_div after the A edge that updates the latch, which leaves
    // at least 1 ns of setup and hold.

    state_t                state_q, state_d;
    logic [5:0][3:0]       coarse_q, coarse_d;
    logic [5:0][6:0]       fine_q, fine_d;
    logic [5:0][7:0]       trim_q, trim_d;
    logic [4:0]            pd_trim_q, pd_trim_d;
    logic [4:0]            pd_cal_q, pd_cal_d;
    logic [6:0]            step_q, step_d;
    logic [3:0]            boundary_q, boundary_d;
    logic [3:0]            base_q, base_d;
    logic [6:0]            sel_a_q, sel_a_d, sel_b_q, sel_b_d;
    logic                  cal_q, cal_d;
    logic                  load_q, load_d;
    logic                  settle_q, settle_d;
    logic                  seen_one_q, seen_one_d;
    logic [2:0]            bit_q, bit_d;
    logic [2:0]            index_q, index_d;
    logic                  swapped_q, swapped_d;
    logic [6:0]            trip_q, trip_d;
    logic                  fail_q, fail_d;
    logic [2:0]            pointer_q, pointer_d;
    logic                  gear_q, gear_d;
    logic                  last_q, last_d;
    logic [WINDOW-1:0]     history_q, history_d;
    logic [3:0]            filled_q, filled_d;
    logic [4:0]            run_q, run_d;
    logic                  lock_q, lock_d;
    logic                  lol_q, lol_d;
    logic                  recentre_q, recentre_d;
    logic [2:0]            recentre_segment_q, recentre_segment_d;
    logic                  recentre_up_q, recentre_up_d;
    solo_t                 solo_q, solo_d;
    logic [6:0]            solo_base_q, solo_base_d;
    logic                  probe_q, probe_d;

    // thermometer pointer
    // A decision touches a run of 1 or 4 segments once each: the run from p
    // up when lengthening, the run below p when shortening.
    logic            first, change, gear_now;
    logic [2:0]      steps;
    logic [5:0]      touched;
    logic [5:0][6:0] tracked;
    logic [2:0]      pointer_next;

    assign first    = (filled_q == 4'd0);
    assign change   = !first && (q != last_q);
    assign gear_now = gear_q && !change;
    assign steps    = gear_now ? 3'(GEAR_STEPS) : 3'd1;

    always_comb begin
        for (int k = 0; k < SEGMENTS; k++) begin
            logic [2:0] ahead;
            ahead = (3'(k) >= pointer_q) ? 3'(k) - pointer_q : 3'(k) + 3'd6 - pointer_q;
            touched[k] = q ? (ahead < steps) : (ahead != 3'd0 && 3'd6 - ahead <= steps);
            tracked[k] = fine_q[k];
            if (touched[k] && q && fine_q[k] != FINE_MAX)
                tracked[k] = fine_q[k] + 7'd1;
            if (touched[k] && !q && fine_q[k] != 7'd0)
                tracked[k] = fine_q[k] - 7'd1;
        end

        if (q)
            pointer_next = 3'(({1'b0, pointer_q} + {1'b0, steps}) % 4'd6);
        else
            pointer_next = 3'(({1'b0, pointer_q} + 4'd6 - {1'b0, steps}) % 4'd6);
    end

    // lock window
    logic [3:0]        changes;
    logic [4:0]        run_next;
    logic signed [9:0] common [SEGMENTS];
    logic              guard_ok;
    logic              range_end;
    logic              window_ok;
    logic              lost;

    always_comb begin
        changes = '0;
        for (int i = 0; i < WINDOW - 1; i++)
            changes = changes + {3'd0, history_q[i] ^ history_q[i + 1]};
    end

    // The guard is tested on the common code (fine less trim): with a
    // negative trim an actual code can sit inside the guard while the line
    // is centred. Range ends are tested on the actual codes.
    always_comb begin
        guard_ok  = 1'b1;
        range_end = 1'b0;
        for (int k = 0; k < SEGMENTS; k++) begin
            common[k] = $signed({3'b000, fine_q[k]}) - 10'($signed(trim_q[k]));
            if (common[k] < COMMON_LOW || common[k] > COMMON_HIGH)
                guard_ok = 1'b0;
            if (fine_q[k] == 7'd0 || fine_q[k] == FINE_MAX)
                range_end = 1'b1;
        end
    end

    assign run_next  = (first || change) ? 5'd1
                     : (run_q == RUN_LIMIT[4:0]) ? run_q : run_q + 5'd1;
    assign window_ok = filled_q == WINDOW[3:0] && changes >= MIN_CHANGES[3:0] && guard_ok;

    // The run rule is armed by lock, so a long acquisition is not taken for
    // a loss of lock, and it rests while a re-centred segment tracks alone.
    // A runaway loop still ends at a range end.
    assign lost = range_end || (lock_q && solo_q == SOLO_IDLE && run_next == RUN_LIMIT[4:0]);

    // re-centre requests
    logic [5:0] need_up, need_down;
    logic       recentre_found;
    logic [2:0] recentre_segment;
    logic       recentre_up;

    always_comb begin
        recentre_found   = 1'b0;
        recentre_segment = '0;
        recentre_up      = 1'b0;
        for (int k = 0; k < SEGMENTS; k++) begin
            need_down[k] = (common[k] < COMMON_LOW || fine_q[k] < END_MARGIN)
                           && coarse_q[k] != 4'd0;
            need_up[k]   = (common[k] > COMMON_HIGH || fine_q[k] > FINE_MAX - END_MARGIN)
                           && coarse_q[k] != COARSE_MAX;
        end
        for (int k = SEGMENTS - 1; k >= 0; k--)
            if (need_up[k] || need_down[k]) begin
                recentre_found   = 1'b1;
                recentre_segment = 3'(k);
                recentre_up      = need_up[k];
            end
        // an unmeasured step disables re-centre
        if (step_q == 7'd0)
            recentre_found = 1'b0;
    end

    // re-centred segment alone
    // A boundary crossed for the first time leaves the segment to track on its
    // own until it turns in single steps, and the step it needed is kept for
    // the segments that follow it over the same boundary.
    logic [3:0] crossing, crossed;
    logic       step_known;
    logic       solo_turned;
    logic [6:0] solo_size, solo_old, solo_fine, solo_gain, solo_step;
    logic       solo_valid;

    assign crossing    = recentre_up_q ? coarse_q[recentre_segment_q] + 4'd1
                                       : coarse_q[recentre_segment_q];
    assign crossed     = recentre_up_q ? coarse_q[recentre_segment_q]
                                       : coarse_q[recentre_segment_q] + 4'd1;
    assign step_known  = boundary_q == crossing;
    assign solo_turned = run_q != 5'd0 && q != last_q;
    assign solo_size   = (solo_q == SOLO_GEARED && !solo_turned) ? 7'(GEAR_STEPS) : 7'd1;
    assign solo_old    = fine_q[recentre_segment_q];
    assign solo_fine   = q ? ((FINE_MAX - solo_old > solo_size) ? solo_old + solo_size : FINE_MAX)
                           : ((solo_old > solo_size) ? solo_old - solo_size : 7'd0);
    assign solo_gain   = recentre_up_q ? solo_base_q - solo_fine : solo_fine - solo_base_q;
    assign solo_valid  = recentre_up_q ? solo_fine < solo_base_q : solo_fine > solo_base_q;
    assign solo_step   = solo_valid ? solo_gain : 7'd1;

    // levelled codes for a release from HOLD
    logic signed [11:0] common_total;
    logic [10:0]        total;
    logic [7:0]         level;
    logic [2:0]         extra;
    logic [5:0][6:0]    levelled;
    logic               coarse_equal;

    function automatic logic [6:0] clamp_code(input logic signed [10:0] code);
        return (code < 0) ? 7'd0 : (code > 11'sd127) ? FINE_MAX : code[6:0];
    endfunction

    assign common_total = 12'(common[0]) + 12'(common[1]) + 12'(common[2])
                        + 12'(common[3]) + 12'(common[4]) + 12'(common[5]);
    assign total        = (common_total < 0) ? '0 : common_total[10:0];
    assign level        = 8'(total / 11'd6);
    assign extra        = 3'(total % 11'd6);
    assign coarse_equal = coarse_q == {SEGMENTS{coarse_q[0]}};

    always_comb
        for (int k = 0; k < SEGMENTS; k++)
            levelled[k] = clamp_code(11'($signed(trim_q[k])) + $signed({3'b000, level})
                                     + ((3'(k) < extra) ? 11'sd1 : 11'sd0));

    // binary search
    logic [2:0] target;
    logic [6:0] searched, decided, bit_mask;
    logic       keep;
    logic [6:0] trip_mean;
    logic signed [7:0] trim_found;

    assign target    = (index_q == STEP_INDEX) ? 3'd1 : index_q + 3'd1;
    assign searched  = (state_q == PDCAL) ? {2'b00, pd_trim_q} : fine_q[target];
    assign bit_mask  = 7'd1 << bit_q;
    assign decided   = keep ? searched : searched & ~bit_mask;
    assign trip_mean = 7'(({1'b0, trip_q} + {1'b0, decided} + 8'd1) >> 1);
    assign trim_found = $signed({1'b0, trip_mean}) - 8'sd64;

    // centred trims
    // CAL measures every segment against segment 1. The rounded mean of the
    // six is taken from each, so the window holds a segment's deviation from
    // the die's mean and the trims leave the line's length alone.
    logic signed [9:0]  trim_sum, trim_mean;
    logic        [8:0]  trim_size;
    logic        [5:0]  trim_sixth;
    logic [5:0][7:0]    centred;
    logic               centred_out;

    always_comb begin
        trim_sum = '0;
        for (int k = 0; k < SEGMENTS; k++)
            trim_sum = trim_sum + 10'($signed(trim_q[k]));
        // half away from zero; x * 171 >> 10 is x / 6 rounded down for x up to 514
        trim_size   = (trim_sum < 0) ? 9'(-trim_sum) : 9'(trim_sum);
        trim_sixth  = 6'(((16'(trim_size) + 16'd3) * 16'd171) >> 10);
        trim_mean   = (trim_sum < 0) ? -$signed({4'b0000, trim_sixth}) : $signed({4'b0000, trim_sixth});
        centred_out = 1'b0;
        for (int k = 0; k < SEGMENTS; k++) begin
            logic signed [9:0] value;
            value = 10'($signed(trim_q[k])) - trim_mean;
            centred[k] = value[7:0];
            if (value > 10'(TRIM_LIMIT) || value < -10'(TRIM_LIMIT))
                centred_out = 1'b1;
        end
    end

    // a bit is kept on q = 0, in the swapped CAL race on q = 1
    always_comb
        if (state_q == PDCAL) keep = !q;
        else                  keep = (q == swapped_q);

    // shadow tracker
    logic [4:0]        shadow;
    logic              shadow_stuck;
    logic signed [5:0] drift;
    logic [4:0]        drift_size;

    assign shadow_stuck = q ? (pd_trim_q == 5'd0) : (pd_trim_q == 5'd31);
    assign shadow       = shadow_stuck ? pd_trim_q : q ? pd_trim_q - 5'd1 : pd_trim_q + 5'd1;
    assign drift        = $signed({1'b0, shadow}) - $signed({1'b0, pd_cal_q});
    assign drift_size   = drift[5] ? 5'(-drift) : drift[4:0];

    function automatic logic [6:0] tap(input logic [2:0] number);
        return 7'd1 << number;
    endfunction

    // next state
    always_comb begin
        state_d            = state_q;
        coarse_d           = coarse_q;
        fine_d             = fine_q;
        trim_d             = trim_q;
        pd_trim_d          = pd_trim_q;
        pd_cal_d           = pd_cal_q;
        step_d             = step_q;
        boundary_d         = boundary_q;
        base_d             = base_q;
        sel_a_d            = sel_a_q;
        sel_b_d            = sel_b_q;
        cal_d              = cal_q;
        settle_d           = 1'b0;
        seen_one_d         = seen_one_q;
        bit_d              = bit_q;
        index_d            = index_q;
        swapped_d          = swapped_q;
        trip_d             = trip_q;
        fail_d             = fail_q;
        pointer_d          = pointer_q;
        gear_d             = gear_q;
        last_d             = last_q;
        history_d          = history_q;
        filled_d           = filled_q;
        run_d              = run_q;
        lock_d             = lock_q;
        lol_d              = lol_q;
        recentre_d         = 1'b0;
        recentre_segment_d = recentre_segment_q;
        recentre_up_d      = recentre_up_q;
        solo_d             = solo_q;
        solo_base_d        = solo_base_q;
        probe_d            = probe_q;

        case (state_q)
            RESET:
                if (settle_q)
                    settle_d = 1'b0;
                else begin
                    state_d    = COARSE;
                    seen_one_d = 1'b0;
                end

            // two cycles a coarse step, the first to load and settle
            COARSE:
                if (settle_q)
                    settle_d = 1'b0;
                else if (probe_q) begin
                    // tap4 high at the edge means a line of T to 1.5T at minimum delay
                    probe_d = 1'b0;
                    if (q) begin
                        lol_d   = 1'b1;
                        state_d = RESET;
                    end else begin
                        sel_b_d  = TAP6;
                        base_d   = base_q + 4'd1;
                        settle_d = 1'b1;
                    end
                end else if (!q && !seen_one_q && base_q == 4'd0) begin
                    // q = 0 at minimum delay comes from a line under T/2 or over T
                    probe_d  = 1'b1;
                    sel_b_d  = TAP4;
                    settle_d = 1'b1;
                end else if (q || !seen_one_q) begin
                    seen_one_d = seen_one_q || q;
                    if (base_q == COARSE_MAX)
                        state_d = PDCAL;
                    else begin
                        base_d   = base_q + 4'd1;
                        settle_d = 1'b1;
                    end
                end else begin
                    base_d  = base_q - 4'd1;
                    state_d = PDCAL;
                end

            PDCAL:
                if (settle_q)
                    settle_d = 1'b0;
                else begin
                    pd_trim_d = decided[4:0];
                    if (bit_q != 3'd0) begin
                        pd_trim_d = decided[4:0] | bit_mask[5:1];
                        bit_d     = bit_q - 3'd1;
                    end else begin
                        pd_cal_d = decided[4:0];
                        state_d  = CAL;
                    end
                end

            CAL:
                if (settle_q)
                    settle_d = 1'b0;
                else begin
                    fine_d[target] = decided;
                    if (bit_q != 3'd0) begin
                        fine_d[target] = decided | (bit_mask >> 1);
                        bit_d          = bit_q - 3'd1;
                    end else if (!swapped_q) begin
                        trip_d         = decided;
                        swapped_d      = 1'b1;
                        fine_d[target] = FINE_MID;
                        bit_d          = 3'd6;
                        settle_d       = 1'b1;
                    end else if (index_q != STEP_INDEX) begin
                        trim_d[target] = trim_found;
                        fine_d[target] = FINE_MID;
                        index_d        = index_q + 3'd1;
                        swapped_d      = 1'b0;
                        bit_d          = 3'd6;
                        settle_d       = 1'b1;
                    end else begin
                        // step in codes: trip of segment 2 less its guard and trim
                        logic signed [9:0] measured;
                        measured = $signed({3'b000, trip_mean}) - 10'(GUARD)
                                 - 10'($signed(trim_q[1]));
                        step_d     = (measured < 0) ? 7'd0 : measured[6:0];
                        boundary_d = (base_q == COARSE_MAX) ? COARSE_MAX : base_q + 4'd1;
                        state_d    = TRACK;
                    end
                end

            TRACK:
                if (settle_q)
                    settle_d = 1'b0;
                else if (recentre_q) begin
                    logic [2:0] k;
                    k = recentre_segment_q;
                    if (recentre_up_q) begin
                        coarse_d[k] = coarse_q[k] + 4'd1;
                        fine_d[k]   = (fine_q[k] > step_q) ? fine_q[k] - step_q : 7'd0;
                    end else begin
                        coarse_d[k] = coarse_q[k] - 4'd1;
                        fine_d[k]   = (FINE_MAX - fine_q[k] > step_q) ? fine_q[k] + step_q
                                                                      : FINE_MAX;
                    end
                    if (!step_known) begin
                        solo_d      = SOLO_START;
                        solo_base_d = fine_q[k];
                        run_d       = '0;
                    end
                end else if (solo_q == SOLO_IDLE && !range_end && recentre_found) begin
                    recentre_d         = 1'b1;
                    recentre_segment_d = recentre_segment;
                    recentre_up_d      = recentre_up;
                end else begin
                    if (solo_q == SOLO_IDLE) begin
                        fine_d    = tracked;
                        pointer_d = pointer_next;
                        gear_d    = gear_now;
                    end else begin
                        // single steps, four after four equal decisions, up to a turn in single steps
                        fine_d[recentre_segment_q] = solo_fine;
                        if (solo_turned && solo_q != SOLO_GEARED) begin
                            solo_d     = SOLO_IDLE;
                            step_d     = solo_step;
                            boundary_d = crossed;
                        end else if (solo_turned)
                            solo_d = SOLO_FINAL;
                        else if (solo_q == SOLO_START && run_next == 5'(GEAR_STEPS))
                            solo_d = SOLO_GEARED;
                    end
                    last_d    = q;
                    history_d = {history_q[WINDOW-2:0], q};
                    if (filled_q != WINDOW[3:0])
                        filled_d = filled_q + 4'd1;
                    run_d  = run_next;
                    lock_d = !lost && (lock_q || window_ok);
                    if (lost) begin
                        lol_d   = 1'b1;
                        state_d = RESET;
                    end
                end

            HOLD:
                if (settle_q)
                    settle_d = 1'b0;
                else begin
                    pd_trim_d = shadow;
                    if (shadow_stuck || drift_size >= {1'b0, lol_window}) begin
                        lol_d  = 1'b1;
                        lock_d = 1'b0;
                    end
                end

            default:
                state_d = RESET;
        endcase

        // hold from TRACK only, manual from any state
        if (state_q == HOLD) begin
            if (mode == MODE_MANUAL)
                for (int k = 0; k < SEGMENTS; k++) begin
                    coarse_d[k] = manual_coarse;
                    fine_d[k]   = manual_fine[k];
                end
            else if (mode != MODE_HOLD) begin
                state_d   = TRACK;
                pd_trim_d = pd_cal_q;
                gear_d    = !lock_q;
                filled_d  = '0;
                history_d = '0;
                run_d     = '0;
                settle_d  = 1'b1;
                // manual codes can break the thermometer, so the release levels
                // them and puts the pointer at the boundary
                if (coarse_equal) begin
                    fine_d    = levelled;
                    pointer_d = extra;
                end
            end
        end else if (mode == MODE_MANUAL || (mode == MODE_HOLD && state_q == TRACK)) begin
            state_d    = HOLD;
            recentre_d = 1'b0;
            settle_d   = 1'b1;
            cal_d      = 1'b0;
            sel_a_d    = TAP0;
            sel_b_d    = TAP6;
            pd_trim_d  = pd_cal_q;
            if (state_q != TRACK)
                trim_d = '0;
            if (mode == MODE_MANUAL)
                for (int k = 0; k < SEGMENTS; k++) begin
                    coarse_d[k] = manual_coarse;
                    fine_d[k]   = manual_fine[k];
                end
            else begin
                coarse_d = coarse_q;
                fine_d   = fine_q;
            end
            // the decision of this edge is dropped with its codes
            pointer_d  = pointer_q;
            gear_d     = gear_q;
            last_d     = last_q;
            history_d  = history_q;
            filled_d   = filled_q;
            run_d      = run_q;
            step_d     = step_q;
            boundary_d = boundary_q;
        end

        if (restart) begin
            state_d = RESET;
            lol_d   = 1'b0;
        end

        // entry actions
        if (state_d != state_q) begin
            solo_d  = SOLO_IDLE;
            probe_d = 1'b0;
            case (state_d)
                RESET: begin
                    coarse_d   = '0;
                    fine_d     = {SEGMENTS{GUARD_CODE}};
                    trim_d     = '0;
                    pd_trim_d  = PD_MID;
                    pd_cal_d   = PD_MID;
                    step_d     = '0;
                    boundary_d = '0;
                    base_d     = '0;
                    sel_a_d    = TAP0;
                    sel_b_d    = TAP6;
                    cal_d      = 1'b0;
                    fail_d     = 1'b0;
                    lock_d     = 1'b0;
                    settle_d   = 1'b1;
                end
                PDCAL:
                    if (cal_off)
                        state_d = TRACK;
                    else begin
                        sel_a_d   = TAP1;
                        sel_b_d   = TAP1;
                        pd_trim_d = PD_MID;
                        bit_d     = 3'd4;
                        settle_d  = 1'b1;
                    end
                CAL: begin
                    cal_d     = 1'b1;
                    fine_d    = {SEGMENTS{FINE_MID}};
                    index_d   = '0;
                    swapped_d = 1'b0;
                    bit_d     = 3'd6;
                    settle_d  = 1'b1;
                end
                default: ;
            endcase
        end

        // coarse codes follow the search outside TRACK and HOLD
        if (state_d == COARSE || state_d == PDCAL || state_d == CAL)
            for (int k = 0; k < SEGMENTS; k++)
                coarse_d[k] = base_d;

        // races of the current CAL index
        if (state_d == CAL) begin
            logic [2:0] next_target;
            next_target = (index_d == STEP_INDEX) ? 3'd1 : index_d + 3'd1;
            sel_a_d = swapped_d ? TAP1 : tap(next_target + 3'd1);
            sel_b_d = swapped_d ? tap(next_target + 3'd1) : TAP1;
            // segment 1 one coarse step above segment 2 for the step race
            if (index_d == STEP_INDEX) begin
                logic [3:0] upper;
                upper       = (base_d == COARSE_MAX) ? COARSE_MAX : base_d + 4'd1;
                coarse_d[0] = upper;
                coarse_d[1] = upper - 4'd1;
                fine_d[0]   = GUARD_CODE;
            end
        end

        // TRACK entry from the sequence
        if (state_d == TRACK && (state_q == CAL || state_q == PDCAL || state_q == COARSE)) begin
            // no trim is written on the last CAL cycle, so trim_q holds them
            if (state_q == CAL && centred_out)
                fail_d = 1'b1;
            trim_d = (cal_off || fail_d) ? '0 : centred;
            for (int k = 0; k < SEGMENTS; k++) begin
                coarse_d[k] = base_d;
                fine_d[k]   = GUARD_CODE + 7'(trim_d[k]);
            end
            cal_d     = 1'b0;
            sel_a_d   = TAP0;
            sel_b_d   = TAP6;
            if (cal_off)
                pd_trim_d = PD_MID;
            pointer_d = '0;
            gear_d    = 1'b1;
            history_d = '0;
            filled_d  = '0;
            run_d     = '0;
            settle_d  = 1'b1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state_q            <= RESET;
            coarse_q           <= '0;
            fine_q             <= {SEGMENTS{GUARD_CODE}};
            trim_q             <= '0;
            pd_trim_q          <= PD_MID;
            pd_cal_q           <= PD_MID;
            step_q             <= '0;
            boundary_q         <= '0;
            base_q             <= '0;
            sel_a_q            <= TAP0;
            sel_b_q            <= TAP6;
            cal_q              <= 1'b0;
            load_q             <= 1'b1;
            settle_q           <= 1'b0;
            seen_one_q         <= 1'b0;
            bit_q              <= '0;
            index_q            <= '0;
            swapped_q          <= 1'b0;
            trip_q             <= '0;
            fail_q             <= 1'b0;
            pointer_q          <= '0;
            gear_q             <= 1'b1;
            last_q             <= 1'b0;
            history_q          <= '0;
            filled_q           <= '0;
            run_q              <= '0;
            lock_q             <= 1'b0;
            lol_q              <= 1'b0;
            recentre_q         <= 1'b0;
            recentre_segment_q <= '0;
            recentre_up_q      <= 1'b0;
            solo_q             <= SOLO_IDLE;
            solo_base_q        <= '0;
            probe_q            <= 1'b0;
        end else if (!run) begin
            // presets load on the two edges of the release synchroniser
            if (preset_track) begin
                state_q   <= TRACK;
                coarse_q  <= {SEGMENTS{preset_coarse}};
                fine_q    <= preset_fine;
                trim_q    <= preset_trim;
                pd_trim_q <= preset_pd_trim;
                pd_cal_q  <= preset_pd_trim;
                base_q    <= preset_coarse;
            end else begin
                state_q   <= RESET;
                coarse_q  <= '0;
                fine_q    <= {SEGMENTS{GUARD_CODE}};
                trim_q    <= '0;
                pd_trim_q <= PD_MID;
                pd_cal_q  <= PD_MID;
                base_q    <= '0;
            end
            step_q     <= '0;
            boundary_q <= '0;
            sel_a_q    <= TAP0;
            sel_b_q    <= TAP6;
            cal_q      <= 1'b0;
            load_q     <= 1'b1;
            settle_q   <= 1'b0;
            seen_one_q <= 1'b0;
            fail_q     <= 1'b0;
            pointer_q  <= '0;
            gear_q     <= 1'b1;
            last_q     <= 1'b0;
            history_q  <= '0;
            filled_q   <= '0;
            run_q      <= '0;
            lock_q     <= 1'b0;
            lol_q      <= 1'b0;
            recentre_q <= 1'b0;
            solo_q     <= SOLO_IDLE;
            probe_q    <= 1'b0;
        end else begin
            state_q            <= state_d;
            coarse_q           <= coarse_d;
            fine_q             <= fine_d;
            trim_q             <= trim_d;
            pd_trim_q          <= pd_trim_d;
            pd_cal_q           <= pd_cal_d;
            step_q             <= step_d;
            boundary_q         <= boundary_d;
            base_q             <= base_d;
            sel_a_q            <= sel_a_d;
            sel_b_q            <= sel_b_d;
            cal_q              <= cal_d;
            load_q             <= load_d;
            settle_q           <= settle_d;
            seen_one_q         <= seen_one_d;
            bit_q              <= bit_d;
            index_q            <= index_d;
            swapped_q          <= swapped_d;
            trip_q             <= trip_d;
            fail_q             <= fail_d;
            pointer_q          <= pointer_d;
            gear_q             <= gear_d;
            last_q             <= last_d;
            history_q          <= history_d;
            filled_q           <= filled_d;
            run_q              <= run_d;
            lock_q             <= lock_d;
            lol_q              <= lol_d;
            recentre_q         <= recentre_d;
            recentre_segment_q <= recentre_segment_d;
            recentre_up_q      <= recentre_up_d;
            solo_q             <= solo_d;
            solo_base_q        <= solo_base_d;
            probe_q            <= probe_d;
        end
    end

    assign load_d = (coarse_d != coarse_q) || (fine_d != fine_q);

    // load enable
    // clk_phase is div4's second toggle, high in the second and third reference
    // periods after a rising edge of clk. ld therefore rises a reference period
    // after the codes move and falls a reference period before they move again.
    // load_q changes only while clk_phase is low, so ld cannot glitch.
    assign ld = load_q & clk_phase;

    // outputs
    assign coarse   = coarse_q;
    assign fine     = fine_q;
    assign trim     = trim_q;
    assign pd_sel_a = sel_a_q;
    assign pd_sel_b = sel_b_q;
    assign pd_trim  = pd_trim_q;
    assign cal      = cal_q;
    assign lock     = lock_q;
    assign lol      = lol_q;
    assign cal_fail = fail_q;
    assign state    = state_q;

endmodule
