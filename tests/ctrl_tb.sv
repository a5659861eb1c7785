`timescale 1ns/10ps

module ctrl_tb;

    localparam real HIGH = 1.6;
    localparam real LOW = 2.4;

    logic       CLK = 1'b0;
    logic       RST_N;
    logic       CEN = 1'b1;
    logic       WEN = 1'b1;
    logic [5:0] A = 6'd0;
    logic [3:0] D = 4'd0;
    wire  [3:0] RA, CS, WD;
    wire        PRE_N, WLEN, WE, SAE, OE;

    int passed = 0;
    int failed = 0;

    logic       expect_oe = 1'b0;
    logic [3:0] expect_ra = 4'd0;
    logic [3:0] expect_wd = 4'd0;
    logic       checking = 1'b0;

    realtime    edge_time;
    realtime    change_time [9];
    int         changes [9];

    ctrl dut (.*);

    wire [8:0] strobes = {OE, SAE, WE, CS, WLEN, PRE_N};
    string     names [9] = '{"PRE_N", "WLEN", "CS0", "CS1", "CS2", "CS3", "WE", "SAE", "OE"};

    for (genvar i = 0; i < 9; i++) begin : watch
        always @(strobes[i]) begin
            changes[i]++;
            change_time[i] = $realtime;
        end
    end

    task automatic check(input string what, input logic [31:0] got, input logic [31:0] want);
        if (got === want) passed++;
        else begin
            failed++;
            $display("FAIL %0t %s: got %h, want %h", $time, what, got, want);
        end
    endtask

    // Every strobe may change at most once in a clock phase, and only at the
    // clock edge itself because the cell models carry no delay.
    task automatic check_edges();
        for (int i = 0; i < 9; i++) begin
            check({names[i], " changes"}, changes[i] <= 1, 1);
            if (changes[i] == 1)
                check({names[i], " edge time"}, change_time[i] == edge_time, 1);
            changes[i] = 0;
        end
        if (checking)
            check("no unknown output", ^{RA, CS, WD, PRE_N, WLEN, WE, SAE, OE} === 1'bx, 0);
    endtask

    // clock, low phase first
    initial forever begin
        #(LOW) CLK = 1'b1;
        #(HIGH) CLK = 1'b0;
    end

    always @(CLK) begin
        edge_time = $realtime;
        #0.1 check_edges();
    end

    task automatic idle(input string what);
        @(posedge CLK) #0.2;
        check({what, " high phase"}, {PRE_N, WLEN, CS, WE, SAE}, 0);
        @(negedge CLK) #0.2;
        check({what, " low phase"}, {PRE_N, WLEN, CS, WE, SAE}, 0);
        #0.3;
    endtask

    // one access cycle
    task automatic access(input logic cen, input logic wen, input logic [5:0] address, input logic [3:0] data);
        logic selected, read;
        CEN = cen;
        WEN = wen;
        A = address;
        D = data;
        selected = !cen;
        read = selected && wen;

        @(posedge CLK) #0.2;
        if (selected) begin
            expect_ra = address[5:2];
            expect_wd = data;
        end
        CEN = 1'bx;
        WEN = 1'bx;
        A = 6'bx;
        D = 4'bx;
        check("PRE_N high phase", PRE_N, selected);
        check("WLEN high phase", WLEN, selected);
        check("CS high phase", CS, selected ? 4'b1 << address[1:0] : 4'b0);
        check("WE high phase", WE, selected && !wen);
        check("SAE high phase", SAE, 0);
        check("RA", RA, expect_ra);
        check("WD", WD, expect_wd);
        check("OE high phase", OE, expect_oe);

        @(negedge CLK) #0.2;
        if (read) expect_oe = 1'b1;
        check("strobes low phase", {PRE_N, WLEN, CS, WE}, 0);
        check("SAE low phase", SAE, read);
        check("OE low phase", OE, expect_oe);

        #0.3;
    endtask

    initial begin
        // reset before the first clock edge, then synchronous release
        RST_N = 1'b0;
        #1 check("no unknown output before the first edge", ^{RA, CS, WD, PRE_N, WLEN, WE, SAE, OE} === 1'bx, 0);
        foreach (changes[i]) changes[i] = 0;
        repeat (2) idle("in reset");
        check("OE in reset", OE, 0);
        RST_N = 1'b1;
        CEN = 1'b0;
        checking = 1'b1;
        repeat (2) idle("reset release");

        // writes, reads and a deselected cycle
        access(0, 0, 6'd5, 4'ha);
        access(0, 0, 6'd42, 4'h3);
        access(1, 1, 6'd63, 4'hf);
        check("OE before first read", OE, 0);
        access(0, 1, 6'd5, 4'h0);
        access(0, 1, 6'd42, 4'h0);
        access(1, 0, 6'd17, 4'h5);
        access(0, 0, 6'd18, 4'h5);
        access(0, 1, 6'd19, 4'h0);

        // reset asserted in the low phase
        #0.5 RST_N = 1'b0;
        #0.1 check("OE falls in reset", OE, 0);

        // SAE and OE fell with the reset, away from a clock edge
        check("SAE falls in reset", SAE, 0);
        changes[7] = 0;
        changes[8] = 0;
        check("RA in reset", RA, 0);
        check("WD in reset", WD, 0);
        expect_oe = 1'b0;
        expect_ra = 4'd0;
        expect_wd = 4'd0;
        CEN = 1'b0;
        WEN = 1'b1;
        repeat (2) idle("reset with CEN low");
        check("OE held in reset", OE, 0);

        // release, then a read and a write
        RST_N = 1'b1;
        repeat (2) idle("second release");
        access(0, 1, 6'd7, 4'h0);
        access(0, 0, 6'd7, 4'h9);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "ctrl_tb failed");
        $finish;
    end

endmodule
