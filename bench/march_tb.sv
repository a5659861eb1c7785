`timescale 1ns/1ps

module march_tb;

    localparam real HIGH = 1.6;
    localparam real LOW = 2.4;
    localparam real SETTLE = 0.01;

    logic       CLK = 1'b0;
    logic       RST_N;
    logic       CEN = 1'b1;
    logic       WEN = 1'b1;
    logic [5:0] A = 6'd0;
    logic [3:0] D = 4'd0;
    wire  [3:0] Q;

    vouchram macro (.*);

    int march_failures = 0;
    int march_reads = 0;

    // clock, low phase first
    initial forever begin
        #(LOW) CLK = 1'b1;
        #(HIGH) CLK = 1'b0;
    end

    // a read is compared at the rising edge after it
    bit         read_due = 1'b0;
    logic [5:0] due_address;
    logic [3:0] due_word;
    string      due_element;

    task automatic access(input logic cen, input logic wen, input logic [5:0] address, input logic [3:0] data,
                          input string element);
        @(negedge CLK) #1.0;
        CEN = cen;
        WEN = wen;
        A = address;
        D = data;

        @(posedge CLK) #(SETTLE);
        if (read_due) begin
            march_reads++;
            if (Q !== due_word) begin
                march_failures++;
                $display("FAIL %s address %0d: expected %b, read %b", due_element, due_address, due_word, Q);
            end
        end
        read_due = !cen && wen;
        due_address = address;
        due_word = data;
        due_element = element;
    endtask

    // one March element: an optional read, then an optional write, at each address
    task automatic element(input string name, input bit up, input int read_value, input int write_value,
                           input logic [3:0] background);
        logic [5:0] address;
        for (int i = 0; i < 64; i++) begin
            address = up ? 6'(i) : 6'(63 - i);
            if (read_value >= 0)
                access(1'b0, 1'b1, address, read_value ? ~background : background, name);
            if (write_value >= 0)
                access(1'b0, 1'b0, address, write_value ? ~background : background, name);
        end
    endtask

    task automatic march_c_minus(input logic [3:0] background);
        string prefix = $sformatf("background %b element", background);
        element({prefix, " up w0"}, 1'b1, -1, 0, background);
        element({prefix, " up r0,w1"}, 1'b1, 0, 1, background);
        element({prefix, " up r1,w0"}, 1'b1, 1, 0, background);
        element({prefix, " down r0,w1"}, 1'b0, 0, 1, background);
        element({prefix, " down r1,w0"}, 1'b0, 1, 0, background);
        element({prefix, " up r0"}, 1'b1, 0, -1, background);
    endtask

    initial begin
        RST_N = 1'b0;
        repeat (2) @(posedge CLK);
        @(negedge CLK) #0.5;
        RST_N = 1'b1;
        repeat (2) @(posedge CLK);

        march_c_minus(4'b0000);
        march_c_minus(4'b1111);
        access(1'b1, 1'b1, 6'd0, 4'd0, "end");

        $display("march_failures = %0d", march_failures);
        $display("march_reads = %0d", march_reads);
        $finish(0);
    end

endmodule
