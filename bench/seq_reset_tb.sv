`timescale 1ns/1ps

module seq_reset_tb;

    localparam real HIGH = 1.6;
    localparam real LOW = 2.4;
    localparam real SETTLE = 0.01;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b1;
    logic       CEN = 1'bx;
    logic       WEN = 1'bx;
    logic [5:0] A = 6'bx;
    logic [3:0] D = 4'bx;

    wire [3:0] rtl_ra, rtl_cs, rtl_wd;
    wire       rtl_pre_n, rtl_wlen, rtl_we, rtl_sae, rtl_oe;
    wire [3:0] mapped_ra, mapped_cs, mapped_wd;
    wire       mapped_pre_n, mapped_wlen, mapped_we, mapped_sae, mapped_oe;

    ctrl rtl (
        .CLK, .RST_N, .CEN, .WEN, .A, .D,
        .RA(rtl_ra), .CS(rtl_cs), .WD(rtl_wd), .PRE_N(rtl_pre_n), .WLEN(rtl_wlen),
        .WE(rtl_we), .SAE(rtl_sae), .OE(rtl_oe)
    );

    ctrl_mapped mapped (
        .CLK, .RST_N, .CEN, .WEN, .A, .D,
        .RA(mapped_ra), .CS(mapped_cs), .WD(mapped_wd), .PRE_N(mapped_pre_n), .WLEN(mapped_wlen),
        .WE(mapped_we), .SAE(mapped_sae), .OE(mapped_oe)
    );

    wire [16:0] rtl_outputs = {rtl_ra, rtl_cs, rtl_wd, rtl_pre_n, rtl_wlen, rtl_we, rtl_sae, rtl_oe};
    wire [16:0] mapped_outputs = {mapped_ra, mapped_cs, mapped_wd, mapped_pre_n, mapped_wlen, mapped_we, mapped_sae, mapped_oe};

    int  unknown_outputs = 0;
    int  checks = 0;
    bit  sampling = 1'b0;

    function automatic int unknown_bits(input logic [16:0] outputs);
        int count = 0;
        foreach (outputs[i])
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        return count;
    endfunction

    task automatic sample(input string netlist, input logic [16:0] outputs);
        int count = unknown_bits(outputs);
        checks += $bits(outputs);
        unknown_outputs += count;
        if (count != 0)
            $display("FAIL %0.3f ns %s: RA %b CS %b WD %b PRE_N %b WLEN %b WE %b SAE %b OE %b", $realtime, netlist,
                     outputs[16:13], outputs[12:9], outputs[8:5], outputs[4], outputs[3], outputs[2], outputs[1], outputs[0]);
    endtask

    // clock, low phase first
    initial forever begin
        #(LOW) CLK = 1'b1;
        #(HIGH) CLK = 1'b0;
    end

    always @(negedge RST_N) sampling = 1'b1;

    always @(CLK) begin
        #(SETTLE);
        if (sampling) begin
            sample("rtl", rtl_outputs);
            sample("mapped", mapped_outputs);
        end
    end

    task automatic access(input logic cen, input logic wen, input logic [5:0] address, input logic [3:0] data);
        @(negedge CLK) #1.0;
        CEN = cen;
        WEN = wen;
        A = address;
        D = data;
        @(posedge CLK) #0.2;
    endtask

    task automatic hold_unknown();
        CEN = 1'bx;
        WEN = 1'bx;
        A = 6'bx;
        D = 4'bx;
    endtask

    // release in the low phase with the inputs idle
    task automatic release_reset();
        @(negedge CLK) #0.5;
        RST_N = 1'b1;
        CEN = 1'b1;
        WEN = 1'b1;
        A = 6'd0;
        D = 4'd0;
        repeat (2) @(posedge CLK);
    endtask

    initial begin
        // power-up with every flip-flop unknown, reset asserted in the low phase
        #1.0 RST_N = 1'b0;
        repeat (3) @(posedge CLK);

        // release, the synchroniser's two edges, then accesses
        release_reset();
        access(1'b0, 1'b0, 6'd13, 4'ha);
        access(1'b0, 1'b1, 6'd13, 4'h0);
        access(1'b1, 1'b1, 6'd0, 4'h0);
        access(1'b0, 1'b1, 6'd50, 4'h0);

        // reset asserted in the high phase of a write
        access(1'b0, 1'b0, 6'd50, 4'h3);
        #0.5 RST_N = 1'b0;
        hold_unknown();
        repeat (2) @(posedge CLK);
        release_reset();
        access(1'b0, 1'b1, 6'd50, 4'h0);
        access(1'b0, 1'b0, 6'd7, 4'h5);
        access(1'b1, 1'b1, 6'd0, 4'h0);
        @(posedge CLK);

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("checks = %0d", checks);
        $finish(0);
    end

endmodule
