`timescale 1ns / 1ps

module kawa_cosim (
    input  logic [3:0]  din,
    output logic [25:0] dout_a,
    output logic [31:0] dout_b,
    output logic [31:0] dout_c
);

    // The outputs leave in ports of at most 32 bits, most significant first,
    // because the d_cosim shim reads a wider port wrongly (33 to 64 bits) or
    // fails to compile (over 64). On the node list they read exactly as one
    // vector dout[89:0].
    logic [89:0] dout;

    assign {dout_a, dout_b, dout_c} = dout;

    // preset.hex: coarse, fine 1..6, pd_trim, trim 1..6 (two's complement), preset_track
    localparam int WORDS = 15;

    // Words are one bit wider than the file's so that a word the file does
    // not reach keeps bit 8 set and a short file is caught.
    logic [8:0] preset [WORDS];

    // Stop through the C library: the shim drops its VerilatedContext after
    // setup, and $fatal or $finish then hang on it.
    import "DPI-C" function void exit(input int status);

    // A missing file leaves every word at the sentinel.
    initial begin
        for (int i = 0; i < WORDS; i++)
            preset[i] = 9'h100;
        $readmemh("preset.hex", preset);
        for (int i = 0; i < WORDS; i++)
            if (preset[i][8]) begin
                $display("%%Error: kawa_cosim: preset.hex missing or shorter than %0d words", WORDS);
                exit(1);
            end
    end

    logic [5:0][6:0] preset_fine;
    logic [5:0][7:0] preset_trim;
    logic [5:0][3:0] coarse;
    logic [5:0][6:0] fine;

    always_comb
        for (int k = 0; k < 6; k++) begin
            preset_fine[k] = preset[1 + k][6:0];
            preset_trim[k] = preset[8 + k][7:0];
        end

    // auto mode, calibration on, no register writes
    kawa_ctrl ctrl (
        .clk            (din[0]),
        .clk_phase      (din[3]),
        .rst_n          (din[2]),
        .q              (din[1]),
        .mode           (2'd0),
        .cal_off        (1'b0),
        .restart        (1'b0),
        .manual_coarse  (4'd0),
        .manual_fine    ('0),
        .lol_window     (4'd8),
        .preset_track   (preset[14][0]),
        .preset_coarse  (preset[0][3:0]),
        .preset_fine    (preset_fine),
        .preset_trim    (preset_trim),
        .preset_pd_trim (preset[7][4:0]),
        .coarse         (coarse),
        .fine           (fine),
        .ld             (dout[88]),
        .cal            (dout[85]),
        .pd_sel_a       (dout[72:66]),
        .pd_sel_b       (dout[79:73]),
        .pd_trim        (dout[84:80]),
        .lock           (dout[86]),
        .lol            (dout[87]),
        .cal_fail       (dout[89]),
        .state          (),
        .trim           ()
    );

    // segment k at bit 11*k: fine in the low 7 bits, coarse above
    always_comb
        for (int k = 0; k < 6; k++)
            dout[11*k +: 11] = {coarse[k], fine[k]};

endmodule
