`timescale 1ns / 1ps

module logic_reset;

    localparam int RESET_CYCLES = 12;
    localparam int CHECK_CYCLES = 600;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        early, late, ref_seen, fb_seen;
    logic        psel, penable, pwrite;
    logic [5:0]  paddr;
    logic [31:0] pwdata;
    logic [1:0]  band;
    logic        preset, search, cp_en, gear, line_reset, flag_clr, locked, cal_fail;
    logic [6:0]  code0;
    logic        code_load;
    logic [31:0] prdata;
    logic        pready, pslverr;

    dll_ctrl dut (.*);

    always #25 clk = ~clk;

    logic [51:0] outputs, unknown;
    assign outputs = {band, preset, search, cp_en, gear, line_reset, flag_clr, locked, cal_fail, code0, code_load,
                      prdata, pready, pslverr};

    bit   released = 1'b0;
    bit   checking = 1'b0;
    int   samples = 0;
    int   unknown_samples = 0;
    int   seed = 7;

    // inputs during reset: unknown or toggling
    initial begin
        rst_n = 1'bx;
        #20 rst_n = 1'b0;
    end

    always #7 if (!released) begin
        if ($urandom(seed) % 2) begin
            {early, late, ref_seen, fb_seen, psel, penable, pwrite} = 'x;
            paddr = 'x;
            pwdata = 'x;
        end else begin
            {early, late, ref_seen, fb_seen, psel, penable, pwrite} = 7'($urandom(seed));
            paddr = 6'($urandom(seed));
            pwdata = $urandom(seed);
        end
        seed = seed + 1;
    end

    // flags after release: toggling off the clock grid
    always #8.3 if (released) {early, late, ref_seen, fb_seen} = 4'($urandom(seed));

    task automatic access(input logic write, input logic [5:0] address, input logic [31:0] data);
        @(posedge clk) #2;
        psel = 1'b1;
        penable = 1'b0;
        pwrite = write;
        paddr = address;
        pwdata = data;
        @(posedge clk) #2;
        penable = 1'b1;
        @(posedge clk) #2;
        psel = 1'b0;
        penable = 1'b0;
    endtask

    initial begin
        repeat (RESET_CYCLES) @(posedge clk);
        #5;
        released = 1'b1;
        {psel, penable, pwrite} = 3'b000;
        paddr = '0;
        pwdata = '0;
        rst_n = 1'b1;
        @(posedge clk);
        @(posedge clk);
        checking = 1'b1;
        for (int i = 0; i < 100; i++) begin
            logic [5:0] address;
            address = 6'($urandom(seed));
            if (address == 6'h00 && i < 90) address = 6'h04;
            access($urandom(seed) % 3 == 0, address, $urandom(seed));
        end
        repeat (CHECK_CYCLES - 300) @(posedge clk);
        checking = 1'b0;
        $display("reset test: %0d samples checked, %0d with an unknown output", samples, unknown_samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

    initial unknown = '0;

    always #1 if (checking) begin
        logic [51:0] now;
        for (int i = 0; i < 52; i++) now[i] = $isunknown(outputs[i]);
        unknown = unknown | now;
        samples++;
        if (now != '0) unknown_samples++;
    end

endmodule
