`timescale 1ns / 1ps

module reset_tb;

    logic            clk = 1'b0;
    logic            rst_n;
    logic            q = 1'bx;
    logic [3:0]      preset_coarse = 4'd5;
    logic [5:0][6:0] preset_fine = {6{7'd40}};
    logic [5:0][7:0] preset_trim = '0;
    logic [4:0]      preset_pd_trim = 5'd12;

    logic [5:0][3:0] coarse;
    logic [5:0][6:0] fine;
    logic [6:0]      pd_sel_a, pd_sel_b;
    logic [4:0]      pd_trim;
    logic            cal, lock, lol;

    kawa_ctrl dut (.*);

    always #8 clk = ~clk;

    function automatic int unknown_bits();
        logic [86:0] outputs;
        outputs = {coarse, fine, pd_sel_a, pd_sel_b, pd_trim, cal, lock, lol};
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
