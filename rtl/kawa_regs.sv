module kawa_regs #(
    parameter logic [31:0] ID = 32'h4B41_5701,
    parameter logic [3:0]  LOL_WINDOW = 4'd4
) (
    // apb, pclk domain
    input  logic             pclk,
    input  logic             presetn,
    input  logic             psel,
    input  logic             penable,
    input  logic             pwrite,
    input  logic [7:0]       paddr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0]      pwdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0]      prdata,
    output logic             pready,
    output logic             pslverr,
    input  logic             ref_lost,

    // clk_core domain
    input  logic             clk,
    input  logic             rst_n,
    output logic [1:0]       mode,
    output logic             cal_off,
    output logic             restart,
    output logic [3:0]       manual_coarse,
    output logic [5:0][6:0]  manual_fine,
    output logic [3:0]       lol_window,
    input  logic             lock,
    input  logic             lol,
    input  logic             cal_fail,
    input  logic [2:0]       state,
    input  logic [5:0][3:0]  coarse,
    input  logic [5:0][6:0]  fine,
    input  logic [5:0][7:0]  trim,
    input  logic [4:0]       pd_trim
);

    localparam logic [7:0] CTRL     = 8'h00;
    localparam logic [7:0] STATUS   = 8'h04;
    localparam logic [7:0] COARSE   = 8'h08;
    localparam logic [7:0] FINE0    = 8'h0C;
    localparam logic [7:0] TRIM0    = 8'h24;
    localparam logic [7:0] PD_TRIM  = 8'h3C;
    localparam logic [7:0] LOCK_CFG = 8'h40;
    localparam logic [7:0] ID_REG   = 8'h44;

    // configuration bundle: mode, cal_off, lol_window, manual coarse, manual fine
    localparam int CONFIG_BITS = 2 + 1 + 4 + 4 + 42;
    // snapshot bundle: lock, lol, cal_fail, state, coarse, fine, trim, pd_trim
    localparam int SNAP_BITS = 3 + 3 + 24 + 42 + 48 + 5;

    // apb decode
    logic       access, write, read;
    logic       mapped;
    logic       fine_hit, trim_hit;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [7:0] fine_offset, trim_offset;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [2:0] index;

    assign access = psel && penable;
    assign write  = access && pwrite;
    assign read   = psel && !pwrite;
    assign pready = 1'b1;

    assign fine_hit = paddr >= FINE0 && paddr < TRIM0;
    assign trim_hit = paddr >= TRIM0 && paddr < PD_TRIM;
    assign fine_offset = paddr - FINE0;
    assign trim_offset = paddr - TRIM0;
    assign index       = fine_hit ? fine_offset[4:2] : trim_hit ? trim_offset[4:2] : 3'd0;

    assign mapped  = paddr[1:0] == 2'b00 && paddr <= ID_REG;
    assign pslverr = access && !mapped;

    // pclk registers
    logic [1:0]      mode_reg;
    logic            cal_off_reg;
    logic [3:0]      window_reg;
    logic [3:0]      manual_coarse_reg;
    logic [5:0][6:0] manual_fine_reg;
    logic            restart_toggle;
    logic            lol_clear_toggle;

    always_ff @(posedge pclk or negedge presetn)
        if (!presetn) begin
            mode_reg          <= 2'd0;
            cal_off_reg       <= 1'b0;
            window_reg        <= LOL_WINDOW;
            manual_coarse_reg <= '0;
            manual_fine_reg   <= '0;
            restart_toggle    <= 1'b0;
            lol_clear_toggle  <= 1'b0;
        end else if (write && mapped) begin
            case (paddr)
                CTRL: begin
                    // mode 3 is reserved and leaves the mode as it was
                    if (pwdata[1:0] != 2'd3)
                        mode_reg <= pwdata[1:0];
                    cal_off_reg <= pwdata[2];
                    if (pwdata[3])
                        restart_toggle <= !restart_toggle;
                end
                STATUS:
                    if (pwdata[1])
                        lol_clear_toggle <= !lol_clear_toggle;
                COARSE:
                    manual_coarse_reg <= pwdata[3:0];
                LOCK_CFG:
                    window_reg <= pwdata[3:0];
                default:
                    if (fine_hit)
                        manual_fine_reg[index] <= pwdata[6:0];
            endcase
        end

    // configuration to clk_core
    // The bundle is resent all the time, so a reset of either domain alone is
    // followed by a fresh copy. It stays still while a request is in flight, and
    // clk_core takes it two flops after the request toggles.
    logic [CONFIG_BITS-1:0] config_hold, config_live;
    logic                   config_request, config_acknowledge;
    logic [1:0]             config_acknowledge_sync;
    logic [1:0]             config_request_sync;

    always_ff @(posedge pclk or negedge presetn)
        if (!presetn) begin
            config_hold             <= {2'd0, 1'b0, LOL_WINDOW, 4'd0, 42'd0};
            config_request          <= 1'b0;
            config_acknowledge_sync <= 2'b00;
        end else begin
            config_acknowledge_sync <= {config_acknowledge_sync[0], config_acknowledge};
            if (config_acknowledge_sync[1] == config_request) begin
                config_hold    <= {mode_reg, cal_off_reg, window_reg, manual_coarse_reg, manual_fine_reg};
                config_request <= !config_request;
            end
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            config_live         <= {2'd0, 1'b0, LOL_WINDOW, 4'd0, 42'd0};
            config_acknowledge  <= 1'b0;
            config_request_sync <= 2'b00;
        end else begin
            config_request_sync <= {config_request_sync[0], config_request};
            if (config_request_sync[1] != config_acknowledge) begin
                config_live        <= config_hold;
                config_acknowledge <= config_request_sync[1];
            end
        end

    assign {mode, cal_off, lol_window, manual_coarse, manual_fine} = config_live;

    // restart and lol clear as toggles
    logic [2:0] restart_sync, clear_sync;
    logic       lol_seen;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            restart_sync <= 3'b000;
            clear_sync   <= 3'b000;
        end else begin
            restart_sync <= {restart_sync[1:0], restart_toggle};
            clear_sync   <= {clear_sync[1:0], lol_clear_toggle};
        end

    assign restart = restart_sync[2] != restart_sync[1];

    // lol is held here from its rising edge until cleared, so a short one is
    // not lost between snapshots and a clear works while the core keeps lol high
    logic lol_before;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            lol_before <= 1'b0;
            lol_seen   <= 1'b0;
        end else begin
            lol_before <= lol;
            if (lol && !lol_before)
                lol_seen <= 1'b1;
            else if (clear_sync[2] != clear_sync[1])
                lol_seen <= 1'b0;
        end

    // snapshot to pclk
    logic [SNAP_BITS-1:0] snap_core, snap_pclk;
    logic                 snap_request, snap_acknowledge;
    logic [1:0]           snap_request_sync, snap_acknowledge_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            snap_core         <= '0;
            snap_acknowledge  <= 1'b0;
            snap_request_sync <= 2'b00;
        end else begin
            snap_request_sync <= {snap_request_sync[0], snap_request};
            if (snap_request_sync[1] != snap_acknowledge) begin
                snap_core        <= {lock, lol_seen, cal_fail, state, coarse, fine, trim, pd_trim};
                snap_acknowledge <= snap_request_sync[1];
            end
        end

    always_ff @(posedge pclk or negedge presetn)
        if (!presetn) begin
            snap_pclk             <= '0;
            snap_request          <= 1'b0;
            snap_acknowledge_sync <= 2'b00;
        end else begin
            snap_acknowledge_sync <= {snap_acknowledge_sync[0], snap_acknowledge};
            if (snap_acknowledge_sync[1] == snap_request) begin
                snap_pclk    <= snap_core;
                snap_request <= !snap_request;
            end
        end

    logic            snap_lock, snap_lol, snap_cal_fail;
    logic [2:0]      snap_state;
    logic [5:0][3:0] snap_coarse;
    logic [5:0][6:0] snap_fine;
    logic [5:0][7:0] snap_trim;
    logic [4:0]      snap_pd_trim;

    assign {snap_lock, snap_lol, snap_cal_fail, snap_state, snap_coarse, snap_fine, snap_trim,
            snap_pd_trim} = snap_pclk;

    // read data
    always_comb begin
        prdata = '0;
        if (read && mapped)
            case (paddr)
                CTRL:     prdata = {28'd0, 1'b0, cal_off_reg, mode_reg};
                STATUS:   prdata = {25'd0, snap_state, ref_lost, snap_cal_fail, snap_lol,
                                    snap_lock && !ref_lost};
                COARSE:   prdata = {8'd0, snap_coarse};
                PD_TRIM:  prdata = {27'd0, snap_pd_trim};
                LOCK_CFG: prdata = {28'd0, window_reg};
                ID_REG:   prdata = ID;
                default:
                    if (fine_hit)
                        prdata = {25'd0, snap_fine[index]};
                    else if (trim_hit)
                        prdata = {24'd0, snap_trim[index]};
            endcase
    end

endmodule
