module ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CEN,
    input  logic       WEN,
    input  logic [5:0] A,
    input  logic [3:0] D,
    output logic [3:0] RA,
    output logic [3:0] CS,
    output logic [3:0] WD,
    output logic       PRE_N,
    output logic       WLEN,
    output logic       WE,
    output logic       SAE,
    output logic       OE
);

    logic reset_meta, reset_sync;
    logic active, read_q;
    logic [3:0] column_gate;
    logic clk_n, sae_level;

    // reset synchroniser
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            reset_meta <= 1'b0;
            reset_sync <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_sync <= reset_meta;
        end

    // access registers
    always_ff @(posedge CLK or negedge reset_sync)
        if (!reset_sync) begin
            RA     <= 4'd0;
            WD     <= 4'd0;
            read_q <= 1'b0;
        end else begin
            read_q <= active & WEN;
            if (!CEN) begin
                RA <= A[5:2];
                WD <= D;
            end
        end

    // high-phase strobes
    // The gate comes straight from CEN, WEN and A because the lgcp latch
    // closes at the rising edge and so samples it like a flip-flop would.
    assign active = ~CEN & reset_sync;

    sg13g2_lgcp_1 pre_gate  (.GCLK(PRE_N), .CLK(CLK), .GATE(active));
    sg13g2_lgcp_1 wlen_gate (.GCLK(WLEN),  .CLK(CLK), .GATE(active));
    sg13g2_lgcp_1 we_gate   (.GCLK(WE),    .CLK(CLK), .GATE(active & ~WEN));

    assign column_gate = active ? 4'b0001 << A[1:0] : 4'b0000;

    for (genvar g = 0; g < 4; g++) begin : column
        sg13g2_lgcp_1 cs_gate (.GCLK(CS[g]), .CLK(CLK), .GATE(column_gate[g]));
    end

    // low-phase sense enable
    assign clk_n = ~CLK;

    sg13g2_lgcp_1 sae_gate (.GCLK(sae_level), .CLK(clk_n), .GATE(read_q));

    // This latch is opaque while CLK is low, so it can power up set and hold
    // SAE high until the first rising edge. The reset term keeps SAE low.
    assign SAE = sae_level & reset_sync;

    // output enable, set by the first read
    always_ff @(posedge clk_n or negedge reset_sync)
        if (!reset_sync) OE <= 1'b0;
        else if (read_q) OE <= 1'b1;

endmodule
