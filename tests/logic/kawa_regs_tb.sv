`timescale 1ns / 1ps

module kawa_regs_tb;

    logic            pclk = 1'b0, clk = 1'b0;
    logic            presetn = 1'b0, rst_n = 1'b0;
    logic            psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]      paddr = '0;
    logic [31:0]     pwdata = '0;
    logic [31:0]     prdata;
    logic            pready, pslverr;
    logic            ref_lost = 1'b0;

    logic [1:0]      mode;
    logic            cal_off, restart;
    logic [3:0]      manual_coarse, lol_window;
    logic [5:0][6:0] manual_fine;
    logic            lock = 1'b0, lol = 1'b0, cal_fail = 1'b0;
    logic [2:0]      state = 3'd0;
    logic [5:0][3:0] coarse;
    logic [5:0][6:0] fine;
    logic [5:0][7:0] trim;
    logic [4:0]      pd_trim = 5'd0;

    kawa_regs dut (.*);

    always #13.5 pclk = !pclk;
    always #8 clk = !clk;

    int failures = 0;
    int restarts = 0;

    task automatic check(input bit good, input string message);
        if (!good) begin
            failures++;
            $display("FAIL %0t: %s", $time, message);
        end
    endtask

    always @(posedge clk)
        if (restart === 1'b1)
            restarts++;

    task automatic access(input logic write, input logic [7:0] address, input logic [31:0] data,
                          output logic [31:0] read_data, output logic error);
        @(posedge pclk);
        #1 psel = 1'b1;
        pwrite = write;
        paddr = address;
        pwdata = data;
        @(posedge pclk);
        #1 penable = 1'b1;
        @(posedge pclk);
        while (pready !== 1'b1) @(posedge pclk);
        read_data = prdata;
        error = pslverr;
        #1 psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
    endtask

    task automatic expect_read(input logic [7:0] address, input logic [31:0] value);
        logic [31:0] data;
        logic error;
        access(1'b0, address, 0, data, error);
        check(error === 1'b0 && data === value,
              $sformatf("read %02h: %08h (error %b), expected %08h", address, data, error, value));
    endtask

    task automatic write(input logic [7:0] address, input logic [31:0] value);
        logic [31:0] data;
        logic error;
        access(1'b1, address, value, data, error);
        check(error === 1'b0, $sformatf("PSLVERR writing %02h", address));
    endtask

    task automatic settle();
        repeat (10) @(posedge clk);
        repeat (10) @(posedge pclk);
    endtask

    initial begin
        logic [31:0] data;
        logic error;
        for (int k = 0; k < 6; k++) begin
            coarse[k] = 4'(3 + k);
            fine[k] = 7'(17 * k + 5);
            trim[k] = 8'(k * 37 - 90);
        end

        #40 presetn = 1'b1;
        rst_n = 1'b1;
        settle();

        // reset values
        expect_read(8'h00, 32'h0);
        expect_read(8'h40, 32'h4);
        expect_read(8'h44, 32'h4B41_5701);
        check(mode === 2'd0 && cal_off === 1'b0 && lol_window === 4'd4, "core configuration after reset");

        // status and codes from the core
        lock = 1'b1;
        cal_fail = 1'b1;
        state = 3'd5;
        pd_trim = 5'd19;
        settle();
        expect_read(8'h04, 32'h55);
        expect_read(8'h08, {8'd0, coarse});
        for (int k = 0; k < 6; k++) begin
            expect_read(8'h0C + 8'(4 * k), {25'd0, fine[k]});
            expect_read(8'h24 + 8'(4 * k), {24'd0, trim[k]});
        end
        expect_read(8'h3C, 32'd19);
        ref_lost = 1'b1;
        expect_read(8'h04, 32'h5C);
        ref_lost = 1'b0;

        // sticky lol and its clear
        @(posedge clk);
        #1 lol = 1'b1;
        @(posedge clk);
        #1 lol = 1'b0;
        settle();
        expect_read(8'h04, 32'h57);
        write(8'h04, 32'h2);
        settle();
        expect_read(8'h04, 32'h55);

        // configuration to the core
        write(8'h00, 32'h6);
        write(8'h40, 32'hA);
        write(8'h08, 32'hC);
        for (int k = 0; k < 6; k++)
            write(8'h0C + 8'(4 * k), 32'(100 + k));
        settle();
        expect_read(8'h00, 32'h6);
        expect_read(8'h40, 32'hA);
        check(mode === 2'd2 && cal_off === 1'b1 && lol_window === 4'hA && manual_coarse === 4'hC,
              "configuration did not reach the core");
        for (int k = 0; k < 6; k++)
            check(manual_fine[k] === 7'(100 + k), $sformatf("manual fine %0d", k));
        write(8'h00, 32'h7);
        expect_read(8'h00, 32'h6);

        // one restart pulse a write
        restarts = 0;
        write(8'h00, 32'h8);
        settle();
        check(restarts == 1, $sformatf("%0d restart pulses for one write", restarts));
        expect_read(8'h00, 32'h0);

        // read-only and unmapped addresses
        write(8'h24, 32'hFF);
        expect_read(8'h24, {24'd0, trim[0]});
        for (int a = 'h48; a < 256; a += 4) begin
            access(1'b0, 8'(a), 0, data, error);
            check(error === 1'b1 && data === 32'h0, $sformatf("read of unmapped %02h", a));
        end
        access(1'b1, 8'h4C, 32'hFFFF_FFFF, data, error);
        check(error === 1'b1, "write of unmapped 4C");
        access(1'b0, 8'h01, 0, data, error);
        check(error === 1'b1, "read of misaligned 01");
        expect_read(8'h40, 32'hA);

        // apb reset
        presetn = 1'b0;
        #30 presetn = 1'b1;
        settle();
        expect_read(8'h40, 32'h4);
        check(mode === 2'd0 && lol_window === 4'd4, "core configuration after an apb reset");

        $display("regs: %0d failed checks", failures);
        $finish;
    end

endmodule
