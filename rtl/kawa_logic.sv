module kawa_logic #(
    parameter int WATCHDOG_CYCLES = 64
) (
    input  logic             clk_core,
    input  logic             clk_phase,
    input  logic             rst_n,
    input  logic             q,

    input  logic             pclk,
    input  logic             presetn,
    input  logic             psel,
    input  logic             penable,
    input  logic             pwrite,
    input  logic [7:0]       paddr,
    input  logic [31:0]      pwdata,
    output logic [31:0]      prdata,
    output logic             pready,
    output logic             pslverr,

    output logic [5:0][3:0]  coarse,
    output logic [5:0][6:0]  fine,
    output logic             ld,
    output logic             cal,
    output logic [6:0]       pd_sel_a,
    output logic [6:0]       pd_sel_b,
    output logic [4:0]       pd_trim,
    output logic             lock
);

    // reset release, one synchroniser per domain
    logic [1:0] core_release, apb_release;
    logic       core_rst_n, apb_rst_n;

    always_ff @(posedge clk_core or negedge rst_n)
        if (!rst_n) core_release <= 2'b00;
        else        core_release <= {core_release[0], 1'b1};

    always_ff @(posedge pclk or negedge presetn)
        if (!presetn) apb_release <= 2'b00;
        else          apb_release <= {apb_release[0], 1'b1};

    assign core_rst_n = core_release[1];
    assign apb_rst_n  = apb_release[1];

    // control and registers
    logic [1:0]      mode;
    logic            cal_off, restart;
    logic [3:0]      manual_coarse, lol_window;
    logic [5:0][6:0] manual_fine;
    logic            core_lock, lol, cal_fail;
    logic [2:0]      state;
    logic [5:0][7:0] trim;
    logic            ref_lost;

    kawa_ctrl ctrl (
        .clk            (clk_core),
        .clk_phase      (clk_phase),
        .rst_n          (core_rst_n),
        .q              (q),
        .mode           (mode),
        .cal_off        (cal_off),
        .restart        (restart),
        .manual_coarse  (manual_coarse),
        .manual_fine    (manual_fine),
        .lol_window     (lol_window),
        .preset_track   (1'b0),
        .preset_coarse  (4'd0),
        .preset_fine    ('0),
        .preset_trim    ('0),
        .preset_pd_trim (5'd0),
        .coarse         (coarse),
        .fine           (fine),
        .ld             (ld),
        .cal            (cal),
        .pd_sel_a       (pd_sel_a),
        .pd_sel_b       (pd_sel_b),
        .pd_trim        (pd_trim),
        .lock           (core_lock),
        .lol            (lol),
        .cal_fail       (cal_fail),
        .state          (state),
        .trim           (trim)
    );

    kawa_regs regs (
        .pclk          (pclk),
        .presetn       (apb_rst_n),
        .psel          (psel),
        .penable       (penable),
        .pwrite        (pwrite),
        .paddr         (paddr),
        .pwdata        (pwdata),
        .prdata        (prdata),
        .pready        (pready),
        .pslverr       (pslverr),
        .ref_lost      (ref_lost),
        .clk           (clk_core),
        .rst_n         (core_rst_n),
        .mode          (mode),
        .cal_off       (cal_off),
        .restart       (restart),
        .manual_coarse (manual_coarse),
        .manual_fine   (manual_fine),
        .lol_window    (lol_window),
        .lock          (core_lock),
        .lol           (lol),
        .cal_fail      (cal_fail),
        .state         (state),
        .coarse        (coarse),
        .fine          (fine),
        .trim          (trim),
        .pd_trim       (pd_trim)
    );

    // reference-loss watchdog
    // clk_core stops with the reference, so the core cannot clear its own lock.
    // A heartbeat at clk_core/8 is watched from pclk, which must run between
    // 20 and 200 MHz for the window to see every heartbeat edge.
    logic [2:0] heartbeat_count;
    logic [2:0] heartbeat_sync;
    logic [$clog2(WATCHDOG_CYCLES + 1)-1:0] quiet_cycles;

    always_ff @(posedge clk_core or negedge core_rst_n)
        if (!core_rst_n) heartbeat_count <= 3'd0;
        else             heartbeat_count <= heartbeat_count + 3'd1;

    always_ff @(posedge pclk or negedge apb_rst_n)
        if (!apb_rst_n) begin
            heartbeat_sync <= 3'b000;
            quiet_cycles   <= '0;
            ref_lost       <= 1'b0;
        end else begin
            heartbeat_sync <= {heartbeat_sync[1:0], heartbeat_count[2]};
            if (heartbeat_sync[2] != heartbeat_sync[1]) begin
                quiet_cycles <= '0;
                ref_lost     <= 1'b0;
            end else if (quiet_cycles == WATCHDOG_CYCLES[$bits(quiet_cycles)-1:0]) begin
                ref_lost <= 1'b1;
            end else begin
                quiet_cycles <= quiet_cycles + 1'b1;
            end
        end

    assign lock = core_lock && !ref_lost;

endmodule
