`timescale 1ns/1ps

module seq_tb;

    localparam real HIGH = 1.6;
    localparam real LOW = 2.4;
    localparam real SETTLE = 0.01;
    localparam real MARGIN = 0.05;
    localparam int  RANDOM_ACCESSES = 3000;

    typedef enum {IDLE, READ, WRITE} access_kind;

    logic       CLK = 1'b0;
    logic       RST_N;
    logic       CEN = 1'b1;
    logic       WEN = 1'b1;
    logic [5:0] A = 6'd0;
    logic [3:0] D = 4'd0;
    wire  [3:0] RA, CS, WD, Q;
    wire        PRE_N, WLEN, WE, SAE, OE;

    ctrl sequencer (.*);

    vouchram_model model (.*);

    int failures = 0;
    int checks = 0;

    task automatic check(input string what, input bit pass);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL %0.3f ns %s", $realtime, what);
        end
    endtask

    task automatic check_order(input string what, input realtime first, input realtime second);
        check($sformatf("%s, margin %0.3f ns", what, second - first), second - first >= MARGIN);
    endtask

    // clock, low phase first
    initial forever begin
        #(LOW) CLK = 1'b1;
        #(HIGH) CLK = 1'b0;
    end

    // requested access, applied in the low phase before the edge
    access_kind requested = IDLE;
    logic [5:0] requested_address = 6'd0;
    logic [3:0] requested_data = 4'd0;

    task automatic access(input access_kind kind, input logic [5:0] address, input logic [3:0] data);
        @(negedge CLK) #1.0;
        requested = kind;
        requested_address = address;
        requested_data = data;
        CEN = kind == IDLE;
        WEN = kind != WRITE;
        A = address;
        D = data;

        @(posedge CLK) #0.2;
        CEN = 1'bx;
        WEN = 1'bx;
        A = 6'bx;
        D = 4'bx;
    endtask

    int seed = 1;

    function automatic int random_below(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    task automatic reset(input int cycles);
        @(negedge CLK) #0.5;
        RST_N = 1'b0;
        repeat (cycles) access(access_kind'(random_below(3)), 6'(random_below(64)), 4'(random_below(16)));
        @(negedge CLK) #0.5;
        RST_N = 1'b1;

        // the synchroniser ignores the first two edges after release
        access(READ, 6'd1, 4'd0);
        access(WRITE, 6'd2, 4'd5);
    endtask

    // reference memory and cycle state
    logic [3:0] reference [64];
    access_kind cycle_kind = IDLE;
    realtime    cycle_start = 0.0;
    logic [5:0] cycle_address;
    logic [3:0] cycle_expected;
    int         edges_since_release = 0;
    bit         read_started = 1'b0;
    int         reads_issued = 0;
    int         writes_issued = 0;

    always @(negedge RST_N) begin
        edges_since_release = 0;
        read_started = 1'b0;
    end

    always @(posedge CLK) begin
        #(SETTLE);

        // cycle just ended
        if (cycle_kind != IDLE) begin
            check($sformatf("word line of word %0d opened", cycle_address),
                  model.word_line_rise_time > cycle_start && model.word === cycle_address);
            check("PRE_N at the columns fell after the access", model.precharge_on_time > cycle_start);
        end
        if (cycle_kind == READ) begin
            check("SAE fired on the read", model.sae_rise_time > cycle_start);
            check($sformatf("read of word %0d: got %b, want %b", cycle_address, Q, cycle_expected),
                  Q === cycle_expected);
        end

        // cycle starting
        if (RST_N !== 1'b1) cycle_kind = IDLE;
        else begin
            edges_since_release++;
            cycle_kind = edges_since_release > 2 ? requested : IDLE;
        end
        cycle_start = $realtime - SETTLE;
        cycle_address = requested_address;
        if (cycle_kind == READ) begin
            cycle_expected = reference[cycle_address];
            reads_issued++;
        end
        if (cycle_kind == WRITE) begin
            reference[cycle_address] = requested_data;
            writes_issued++;
        end

        // sequencer outputs in the high phase
        check("PRE_N high phase", PRE_N === (cycle_kind != IDLE));
        check("WLEN high phase", WLEN === (cycle_kind != IDLE));
        check("CS high phase", CS === (cycle_kind != IDLE ? 4'b1 << cycle_address[1:0] : 4'b0));
        check("WE high phase", WE === (cycle_kind == WRITE));
        check("SAE high phase", SAE === 1'b0);
        if (cycle_kind != IDLE) begin
            check("RA", RA === cycle_address[5:2]);
            if (cycle_kind == WRITE) check("WD", WD === requested_data);
        end
        check_idle_outputs();
        if (cycle_kind == READ) read_started = 1'b1;
    end

    always @(negedge CLK) begin
        #(SETTLE);
        check("strobes low phase", {PRE_N, WLEN, CS, WE} === 7'b0);
        check("SAE low phase", SAE === (cycle_kind == READ));
        check_idle_outputs();
    end

    // deselected cycles, reset, and Q before the first read
    task automatic check_idle_outputs();
        if (cycle_kind == IDLE) begin
            check("PRE_N low while idle", PRE_N === 1'b0);
            check("PRE_N at the columns low while idle", model.pre_n_column === 1'b0);
            check("word lines low while idle", model.word_line === 64'b0);
        end
        if (RST_N !== 1'b1) check("OE low in reset", OE === 1'b0);
        if (!read_started) check($sformatf("Q high impedance before the first read, got %b", Q), Q === 4'bz);
    endtask

    // edge order in model time
    always @(posedge model.pre_n_column) begin
        check("PRE_N at the columns rises only in a selected cycle", cycle_kind != IDLE);
        check("SAE low when PRE_N rises", model.sae_pulse === 1'b0);
        check_order("SAE falls before PRE_N rises", model.sae_fall_time, $realtime);
    end

    always @(posedge model.word_line_on) begin
        check("word line opens only in a selected cycle", cycle_kind != IDLE);
        check("PRE_N high when the word line rises", model.pre_n_column === 1'b1);
        check_order("PRE_N rises before the word line", model.precharge_off_time, $realtime);
    end

    always @(negedge model.pre_n_column) begin
        check("word lines closed when PRE_N falls", model.word_line === 64'b0);
        check_order("word line falls before PRE_N", model.word_line_fall_time, $realtime);
        if (cycle_kind == READ) begin
            check("SAE high when PRE_N falls", model.sae_pulse === 1'b1);
            check_order("SAE rises before PRE_N falls", model.sae_rise_time, $realtime);
        end
    end

    always @(posedge SAE) check("SAE level only on a read", cycle_kind == READ);
    always @(posedge model.sae_pulse) check("SAE pulse only on a read", cycle_kind == READ);

    // Q rises, for the energy account
    int q_rises = 0;
    logic [3:0] q_last = 4'bz;

    always @(Q) begin
        for (int b = 0; b < 4; b++)
            if (Q[b] === 1'b1 && q_last[b] !== 1'b1) q_rises++;
        q_last = Q;
    end

    // stimulus
    initial begin
        int choice;
        real expected_energy;

        // power-up reset, then a read of a word never written
        RST_N = 1'b0;
        reset(3);
        access(READ, 6'd9, 4'd0);

        // every word written, then read
        for (int i = 0; i < 64; i++) access(WRITE, 6'(i), 4'(i * 7 + 3));
        for (int i = 0; i < 64; i++) access(READ, 6'(i), 4'd0);

        // back-to-back read, write, read
        access(READ, 6'd21, 4'd0);
        access(WRITE, 6'd21, 4'hc);
        access(READ, 6'd21, 4'd0);
        access(WRITE, 6'd22, 4'h5);
        access(READ, 6'd22, 4'd0);
        access(WRITE, 6'd63, 4'h0);
        access(WRITE, 6'd0, 4'hf);
        access(READ, 6'd63, 4'd0);
        access(READ, 6'd0, 4'd0);

        // deselected cycles between accesses
        access(IDLE, 6'd5, 4'ha);
        access(READ, 6'd5, 4'd0);
        access(IDLE, 6'd6, 4'h0);
        access(IDLE, 6'd7, 4'h0);
        access(WRITE, 6'd7, 4'h9);
        access(IDLE, 6'd7, 4'h6);
        access(READ, 6'd7, 4'd0);

        // the same word read twice
        access(READ, 6'd42, 4'd0);
        access(READ, 6'd42, 4'd0);
        access(WRITE, 6'd42, ~reference[42]);
        access(READ, 6'd42, 4'd0);
        access(READ, 6'd42, 4'd0);

        // a read right after reset keeps the stored word
        access(IDLE, 6'd0, 4'd0);
        reset(2);
        access(READ, 6'd7, 4'd0);
        access(READ, 6'd42, 4'd0);

        // random accesses with resets between the blocks
        for (int i = 0; i < RANDOM_ACCESSES; i++) begin
            if (i % 1000 == 999) begin
                access(IDLE, 6'd0, 4'd0);
                reset(1);
            end
            choice = random_below(10);
            access(choice < 4 ? READ : choice < 8 ? WRITE : IDLE, 6'(random_below(64)), 4'(random_below(16)));
        end
        access(IDLE, 6'd0, 4'd0);
        access(IDLE, 6'd0, 4'd0);

        // model's own account
        check($sformatf("model reads %0d, issued %0d", model.reads, reads_issued), model.reads == reads_issued);
        check($sformatf("model writes %0d, issued %0d", model.writes, writes_issued), model.writes == writes_issued);
        expected_energy = reads_issued * (model.E_CTL_PJ + model.E_ROW_PJ + 4 * (model.E_COLUMN_PJ + model.E_SENSE_PJ))
            + writes_issued * (model.E_CTL_PJ + model.E_ROW_PJ + 4 * model.E_WRITE_PJ)
            + q_rises * model.E_Q_PJ;
        check($sformatf("model energy %0.3f pJ, expected %0.3f pJ", model.energy_pj, expected_energy),
              expected_energy > 0.0 && model.energy_pj > 0.999999 * expected_energy && model.energy_pj < 1.000001 * expected_energy);

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish(0);
    end

endmodule
