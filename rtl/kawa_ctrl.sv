module kawa_ctrl #(
    parameter int GUARD = 12
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  q,

    input  logic [3:0]            preset_coarse,
    input  logic [5:0][6:0]       preset_fine,
    input  logic [5:0][7:0]       preset_trim,
    input  logic [4:0]            preset_pd_trim,

    output logic [5:0][3:0]       coarse,
    output logic [5:0][6:0]       fine,
    output logic [6:0]            pd_sel_a,
    output logic [6:0]            pd_sel_b,
    output logic [4:0]            pd_trim,
    output logic                  cal,
    output logic                  lock,
    output logic                  lol
);

    localparam int SEGMENTS = 6;
    localparam logic [6:0] FINE_MAX = 7'd127;
    localparam int GEAR_STEPS = 4;
    localparam int RUN_LIMIT = 16;
    localparam int WINDOW = 8;
    localparam int MIN_CHANGES = 4;
    localparam logic signed [9:0] COMMON_LOW  = 10'(GUARD);
    localparam logic signed [9:0] COMMON_HIGH = 10'(127 - GUARD);

    // release synchroniser
    logic [1:0] release_sync;
    logic       run;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};

    assign run = release_sync[1];

    // q comes from the PD's SR latch and is sampled directly, not through a
    // synchroniser. clk_core rises about T/2 + t_div after the tap0 edge that
    // updates the latch, which leaves at least 1 ns of setup and hold.

    logic [3:0]            coarse_q;
    logic [5:0][6:0]       fine_q, fine_next;
    logic [5:0][7:0]       trim_q;
    logic [4:0]            pd_trim_q;
    logic [2:0]            pointer_q, pointer_next;
    logic                  gear_q;
    logic                  last_q;
    logic [WINDOW-1:0]     history_q;
    logic [3:0]            filled_q;
    logic [4:0]            run_q, run_next;
    logic                  lock_q, lol_q;

    logic first, change, gear_now;

    assign first    = (filled_q == 4'd0);
    assign change   = !first && (q != last_q);
    assign gear_now = gear_q && !change;

    // thermometer pointer
    // A decision touches a run of 1 or 4 segments once each: the run from p
    // up when lengthening, the run below p when shortening.
    logic [2:0] steps;
    logic [5:0] touched;

    assign steps = gear_now ? 3'(GEAR_STEPS) : 3'd1;

    always_comb begin
        for (int k = 0; k < SEGMENTS; k++) begin
            logic [2:0] ahead;
            ahead = (3'(k) >= pointer_q) ? 3'(k) - pointer_q : 3'(k) + 3'd6 - pointer_q;
            touched[k] = q ? (ahead < steps) : (ahead != 3'd0 && 3'd6 - ahead <= steps);
            fine_next[k] = fine_q[k];
            if (touched[k] && q && fine_q[k] != FINE_MAX)
                fine_next[k] = fine_q[k] + 7'd1;
            if (touched[k] && !q && fine_q[k] != 7'd0)
                fine_next[k] = fine_q[k] - 7'd1;
        end

        if (q)
            pointer_next = 3'(({1'b0, pointer_q} + {1'b0, steps}) % 4'd6);
        else
            pointer_next = 3'(({1'b0, pointer_q} + 4'd6 - {1'b0, steps}) % 4'd6);
    end

    // lock window
    logic [3:0]        changes;
    logic signed [9:0] common [SEGMENTS];
    logic              guard_ok;
    logic              range_end;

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

    assign run_next = (first || change) ? 5'd1
                    : (run_q == RUN_LIMIT[4:0]) ? run_q : run_q + 5'd1;

    logic lol_next;

    // The run rule is armed by lock, so acquisition from far off is not
    // mistaken for a loss of lock. A runaway loop still ends at a range end.
    assign lol_next = lol_q || range_end || (lock_q && run_next == RUN_LIMIT[4:0]);

    // In reset the codes hold the RESET state (coarse 0, fine at the guard).
    // The presets are loaded on the two edges of the release synchroniser.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            coarse_q  <= '0;
            fine_q    <= {SEGMENTS{7'(GUARD)}};
            trim_q    <= '0;
            pd_trim_q <= '0;
            pointer_q <= '0;
            gear_q    <= 1'b1;
            last_q    <= 1'b0;
            history_q <= '0;
            filled_q  <= '0;
            run_q     <= '0;
            lock_q    <= 1'b0;
            lol_q     <= 1'b0;
        end else if (!run) begin
            coarse_q  <= preset_coarse;
            fine_q    <= preset_fine;
            trim_q    <= preset_trim;
            pd_trim_q <= preset_pd_trim;
            pointer_q <= '0;
            gear_q    <= 1'b1;
            last_q    <= 1'b0;
            history_q <= '0;
            filled_q  <= '0;
            run_q     <= '0;
            lock_q    <= 1'b0;
            lol_q     <= 1'b0;
        end else begin
            fine_q    <= fine_next;
            pointer_q <= pointer_next;
            gear_q    <= gear_now;
            last_q    <= q;
            history_q <= {history_q[WINDOW-2:0], q};
            if (filled_q != WINDOW[3:0])
                filled_q <= filled_q + 4'd1;
            run_q     <= run_next;
            lol_q     <= lol_next;
            lock_q    <= !lol_next && (lock_q || (filled_q == WINDOW[3:0]
                                                  && changes >= MIN_CHANGES[3:0]
                                                  && guard_ok));
        end
    end

    // outputs
    always_comb
        for (int k = 0; k < SEGMENTS; k++)
            coarse[k] = coarse_q;

    assign fine     = fine_q;
    assign pd_sel_a = 7'b0000001;
    assign pd_sel_b = 7'b1000000;
    assign pd_trim  = pd_trim_q;
    assign cal      = 1'b0;
    assign lock     = lock_q;
    assign lol      = lol_q;

endmodule
