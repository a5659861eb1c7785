`timescale 1ns/1ps

module strike_sweep_tb;

    // the strike bench's clock, with Q due 4.0 ns after the rising edge
    localparam real HIGH = 2.0;
    localparam real LOW = 2.4;
    localparam real DUE = 4.0;
    localparam real STEP = 0.025;
    localparam int  STEPS = 176;

    string classes [8] = '{"dice_node", "c1_output", "c1_inner", "c2_inner", "sa_output", "sa_latch",
                                      "data_line", "sa_resolving"};

    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       CEN = 1'b1;
    logic       WEN = 1'b1;
    logic [5:0] A = 6'd0;
    logic [3:0] D = 4'd0;
    wire  [3:0] Q;

    vouchram dut (.*);

    // Q watch over one read
    logic [3:0] old_word, new_word;
    realtime    last_change;
    bit         wrong;

    always @(Q) begin
        last_change = $realtime;
        if (Q !== old_word && Q !== new_word) wrong = 1'b1;
    end

    task automatic cycle(input logic cen, input logic wen, input logic [5:0] address, input logic [3:0] data);
        CEN = cen;
        WEN = wen;
        A = address;
        D = data;
        #(LOW) CLK = 1'b1;
        #(HIGH) CLK = 1'b0;
    endtask

    // a read of the opposite word, struck at offset after its rising edge (a negative offset strikes nothing)
    realtime reference [2];

    task automatic trial(input string node, input bit rising, input real offset, output string outcome,
                         output realtime delay);
        realtime start;
        logic [3:0] due_word;

        old_word = rising ? 4'h0 : 4'hf;
        new_word = ~old_word;
        cycle(1'b0, 1'b1, rising ? 6'd0 : 6'd63, 4'h0);

        CEN = 1'b0;
        A = rising ? 6'd63 : 6'd0;
        #(LOW) CLK = 1'b1;
        start = $realtime;
        wrong = 1'b0;
        last_change = start;
        if (offset >= 0.0)
            fork
                begin
                    #(offset) dut.core.strike(node);
                end
            join_none
        #(HIGH) CLK = 1'b0;
        CEN = 1'b1;
        #(start + DUE - $realtime) due_word = Q;
        #(LOW + HIGH - DUE);

        delay = last_change - start;
        if (wrong || due_word !== new_word) outcome = "upset";
        else if (offset >= 0.0 && delay > reference[rising] + 0.001) outcome = "late";
        else outcome = "held";
    endtask

    initial begin : sweep
        string   path, outcome;
        int      file, held, late, upset;
        real     delay_ps;
        realtime delay;
        int      first_upset, last_upset;

        if (!$value$plusargs("strike_delay_ps=%f", delay_ps)) $fatal(1, "no +strike_delay_ps");
        if (!$value$plusargs("table=%s", path)) $fatal(1, "no +table=FILE");
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "cannot write %s", path);
        dut.core.strike_delay_ns = delay_ps / 1000.0;

        // reset, then word 0 holds 0 and word 63 holds f
        repeat (3) cycle(1'b1, 1'b1, 6'd0, 4'h0);
        RST_N = 1'b1;
        repeat (3) cycle(1'b1, 1'b1, 6'd0, 4'h0);
        cycle(1'b0, 1'b0, 6'd0, 4'h0);
        cycle(1'b0, 1'b0, 6'd63, 4'hf);
        cycle(1'b0, 1'b1, 6'd0, 4'h0);

        // unstruck reads set the reference crossing
        for (int rising = 0; rising < 2; rising++) begin
            trial("none", rising, -1.0, outcome, reference[rising]);
            if (outcome != "held") $fatal(1, "unstruck read %0d gave %s", rising, outcome);
        end

        $fdisplay(file, "# time_ps node_class outcome, time from the read's rising edge, node class with the Q edge of the read");
        foreach (classes[c]) begin
            held = 0;
            late = 0;
            upset = 0;
            first_upset = -1;
            last_upset = -1;
            for (int rising = 0; rising < 2; rising++)
                for (int k = 0; k < STEPS; k++) begin
                    trial(classes[c], rising, k * STEP, outcome, delay);
                    held += outcome == "held";
                    late += outcome == "late";
                    upset += outcome == "upset";
                    $fdisplay(file, "%0d %s_%s %s", k * 25, classes[c], rising ? "rise" : "fall", outcome);
                    if (outcome == "upset") begin
                        if (first_upset < 0 || k < first_upset) first_upset = k;
                        if (k > last_upset) last_upset = k;
                    end
                end
            $display("%s_held = %0d", classes[c], held);
            $display("%s_late = %0d", classes[c], late);
            $display("%s_upsets = %0d", classes[c], upset);
            if (first_upset >= 0) begin
                $display("%s_upset_from_ps = %0d", classes[c], first_upset * 25);
                $display("%s_upset_to_ps = %0d", classes[c], last_upset * 25);
            end
        end
        $fclose(file);
        $display("access_rise_ns = %.4f", reference[1]);
        $display("access_fall_ns = %.4f", reference[0]);
        $finish;
    end

endmodule
