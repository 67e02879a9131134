`timescale 1ns / 1ps

module reset_tb;

    logic            clk = 1'b0;
    logic            rst_n;
    logic            q = 1'bx;
    logic [1:0]      mode = 2'd0;
    logic            cal_off = 1'b0;
    logic            restart = 1'b0;
    logic [3:0]      manual_coarse = 4'd0;
    logic [5:0][6:0] manual_fine = '0;
    logic [3:0]      lol_window = 4'd8;
    logic            preset_track = 1'b0;
    logic [3:0]      preset_coarse = 4'd5;
    logic [5:0][6:0] preset_fine = {6{7'd40}};
    logic [5:0][7:0] preset_trim = '0;
    logic [4:0]      preset_pd_trim = 5'd12;

    logic [5:0][3:0] coarse;
    logic [5:0][6:0] fine;
    logic [5:0][7:0] trim;
    logic [6:0]      pd_sel_a, pd_sel_b;
    logic [4:0]      pd_trim;
    logic            ld, cal, lock, lol, cal_fail;
    logic [2:0]      state;

    kawa_ctrl dut (.*);

    always #8 clk = ~clk;

    function automatic int unknown_bits();
        logic [144:0] outputs;
        outputs = {coarse, fine, trim, pd_sel_a, pd_sel_b, pd_trim, ld, cal, lock, lol, cal_fail,
                   state};
        unknown_bits = 0;
        foreach (outputs[i])
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown_bits++;
    endfunction

    // the decision input stays unknown in reset, as it is before the line has filled
    int worst = 0;
    initial begin
        rst_n = 1'bx;
        #0.5 rst_n = 1'b0;
        #0.5;
        if (unknown_bits() > worst) worst = unknown_bits();
        repeat (3) begin
            @(negedge clk);
            if (unknown_bits() > worst) worst = unknown_bits();
        end
        rst_n = 1'b1;
        q = 1'b1;
        repeat (6) begin
            @(negedge clk);
            if (unknown_bits() > worst) worst = unknown_bits();
        end
        $display("reset_unknowns = %0d", worst);
        $finish;
    end

endmodule
