`timescale 1ns / 1ps

module reset_tb;

    logic            clk_core = 1'b0;
    logic            clk_phase = 1'b0;
    logic            pclk = 1'b0;
    logic            rst_n, presetn;
    logic            q = 1'bx;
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

    // div4's shape: clk_core high for one reference period in four, clk_phase in the next two
    always begin
        clk_core = 1'b1;
        #4 clk_core = 1'b0;
        #0.2 clk_phase = 1'b1;
        #8 clk_phase = 1'b0;
        #3.8;
    end

    always #13.5 pclk = ~pclk;

    function automatic int unknown_bits();
        logic [121:0] outputs;
        outputs = {coarse, fine, ld, cal, pd_sel_a, pd_sel_b, pd_trim, lock, prdata, pready, pslverr};
        unknown_bits = 0;
        foreach (outputs[i])
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown_bits++;
    endfunction

    // the decision input stays unknown in reset, as it is before the line has filled
    int worst = 0;
    initial begin
        rst_n = 1'bx;
        presetn = 1'bx;
        #0.5 rst_n = 1'b0;
        presetn = 1'b0;
        #0.5;
        if (unknown_bits() > worst) worst = unknown_bits();
        repeat (3) begin
            @(posedge clk_phase) #0.5;
            if (unknown_bits() > worst) worst = unknown_bits();
        end
        rst_n = 1'b1;
        presetn = 1'b1;
        q = 1'b1;
        repeat (8) begin
            @(posedge clk_phase) #0.5;
            if (unknown_bits() > worst) worst = unknown_bits();
        end
        $display("reset_unknowns = %0d", worst);
        $finish;
    end

endmodule
