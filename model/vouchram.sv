`timescale 1ns/1ps

module vouchram_model (
    input  logic       PRE_N,
    input  logic       WLEN,
    input  logic [3:0] CS,
    input  logic       WE,
    input  logic       SAE,
    input  logic       OE,
    input  logic [3:0] RA,
    input  logic [3:0] WD,
    output logic [3:0] Q
);

    `include "vouchram_params.svh"

    localparam realtime NEVER = -1.0e9;

    logic [3:0] memory [64];

    // event times in model time
    realtime precharge_off_time = NEVER;
    realtime precharge_on_time = NEVER;
    realtime wlen_rise_time = NEVER;
    realtime word_line_rise_time = NEVER;
    realtime word_line_fall_time = NEVER;
    realtime sae_rise_time = NEVER;
    realtime sae_fall_time = NEVER;

    // access counts and energy
    int reads = 0;
    int writes = 0;
    real energy_pj = 0.0;

    // strike state
    bit      data_line_struck = 1'b0;
    bit      pair_split = 1'b0;
    realtime q_release = NEVER;
    real     strike_delay_ns = 0.0;

    function automatic int column_of(input logic [3:0] cs);
        case (cs)
            4'b0001: return 0;
            4'b0010: return 1;
            4'b0100: return 2;
            4'b1000: return 3;
            default: return -1;
        endcase
    endfunction

    // precharge at the columns
    logic pre_n_column = 1'b0;

    always @(PRE_N)
        pre_n_column <= #(PRE_N === 1'b1 ? T_PRE_OFF_NS : T_PRE_ON_NS) PRE_N;

    always @(posedge pre_n_column) precharge_off_time = $realtime;
    always @(negedge pre_n_column) precharge_on_time = $realtime;

    // row decoder and local word lines
    wire row_enable = WLEN === 1'b1 && column_of(CS) >= 0;

    logic        word_line_on = 1'b0;
    logic [63:0] word_line = '0;
    logic [5:0]  word;
    logic        writing = 1'b0;
    logic [3:0]  write_data;

    // a new access: its start, and no strike carried over from the last one
    always @(posedge WLEN) begin
        wlen_rise_time = $realtime;
        data_line_struck = 1'b0;
        pair_split = 1'b0;
    end

    always @(row_enable)
        word_line_on <= #(row_enable ? T_WL_ON_NS : T_WL_OFF_NS) row_enable;

    // RA is taken when the word line opens because it moves in the same time
    // step as WLEN, and the decoder has settled long before then.
    always @(posedge word_line_on) begin
        word = {RA, 2'(column_of(CS))};
        word_line = 64'b1 << word;
        word_line_rise_time = $realtime;
        writing = WE === 1'b1;
        write_data = WD;
    end

    // write, settled when the word line closes
    always @(negedge word_line_on) begin
        word_line = '0;
        word_line_fall_time = $realtime;
        if (writing)
            memory[word] = word_line_fall_time - word_line_rise_time >= T_WRITE_NS ? write_data : 4'bx;
        writing = 1'b0;
    end

    always @(posedge WE)
        if (WE === 1'b1) begin
            if (word_line_on) begin
                writing = 1'b1;
                write_data = WD;
            end
            writes++;
            energy_pj += E_CTL_PJ + E_ROW_PJ + 4 * E_WRITE_PJ;
        end

    // sense enable pulse from ctlbuf
    logic sae_pulse = 1'b0;

    always @(posedge SAE)
        if (SAE === 1'b1) sae_pulse <= #(T_SAE_ON_NS) 1'b1;

    always @(negedge sae_pulse) sae_fall_time = $realtime;

    // sense amplifiers and DICE
    logic [3:0] sensed;
    logic [3:0] dice = 4'bx;
    realtime    develop_time;
    bit         opened;

    always @(posedge sae_pulse) begin
        sae_rise_time = $realtime;
        sae_pulse <= #(W_SAE_NS) 1'b0;

        opened = word_line_rise_time > wlen_rise_time;
        develop_time = (word_line_on ? sae_rise_time : word_line_fall_time) - word_line_rise_time;
        sensed = opened && develop_time >= T_BL_NS ? memory[word] : 4'bx;
        if (data_line_struck) sensed = ~sensed;

        // a commit after SAE has fallen finds the DICE ports closed, so the old word stays
        if (T_SA_NS + T_DICE_NS < W_SAE_NS)
            commit(sensed);

        reads++;
        energy_pj += E_CTL_PJ + E_ROW_PJ + 4 * (E_COLUMN_PJ + E_SENSE_PJ);
    end

    // both sense amplifiers must agree before the DICE flips
    task automatic commit(input logic [3:0] value);
        fork
            begin
                #(T_SA_NS + T_DICE_NS);
                if (!pair_split) dice = value;
            end
        join_none
    endtask

    // C-element stages and Q driver
    logic [3:0] stage1 = 4'bx;
    logic [3:0] stage2 = 4'bx;
    logic [3:0] shown = 4'bx;
    logic       oe_driver = 1'b0;
    event       released;

    always @(dice) stage1 <= #(T_C1_NS) dice;
    always @(stage1) stage2 <= #(T_C2_NS) stage1;
    always @(stage2 or released) if ($realtime >= q_release) shown = stage2;
    // ctlbuf raises the OE line halfway through the first SAE pulse after ctrl sets OE
    logic       oe_line = 1'b0;

    always @(posedge sae_pulse) if (OE === 1'b1 && oe_line !== 1'b1) oe_line <= #(W_SAE_NS / 2) 1'b1;
    always @(OE) if (OE !== 1'b1) oe_line <= 1'b0;
    always @(oe_line) oe_driver <= #(T_C2_NS) oe_line;

    assign Q = oe_line === 1'b1 && oe_driver === 1'b1 ? shown : 4'bz;

    // Strikes of one bench charge, one node class at a time. Each rule's
    // window follows this access's own events, and a late Q moves by the
    // worst delay that the transistor strike bench found (strike_delay_ns).
    task automatic strike(input string node);
        realtime now = $realtime;
        bit      sensing = sae_rise_time > wlen_rise_time;
        bit      floating = precharge_off_time > precharge_on_time;
        realtime resolved = sae_rise_time + T_SA_NS;
        realtime committed = resolved + T_DICE_NS;
        realtime stage1_done = committed + T_C1_NS;
        realtime settled = stage1_done + T_C2_NS;

        // uncovered: a data line read by both sense amplifiers, between precharge and SAE
        if (node == "data_line") begin
            if (floating && !sensing) data_line_struck = 1'b1;
        end

        // uncovered: one sense amplifier before it resolves, so the pair disagrees and the DICE keeps its word
        else if (node == "sa_resolving") begin
            if (sensing && now < resolved) pair_split = 1'b1;
        end

        // a resolved output or a DICE node: the DICE write waits for the transient, which ends before SAE falls
        else if (node == "sa_output" || node == "dice_node") begin
            if (sensing && now >= resolved && now < settled) delay_q(settled);
        end

        // a resolved latch node: the latch restores it while SAE is high, so the outputs see a transient at most
        else if (node == "sa_latch") begin
            if (sensing && sae_rise_time > sae_fall_time && now >= resolved && now < settled) delay_q(settled);
        end

        else if (node == "c1_output" || node == "c1_inner") begin
            if (sensing && now >= committed && now < settled) delay_q(settled);
        end

        else if (node == "c2_inner") begin
            if (sensing && now >= stage1_done && now < settled) delay_q(settled);
        end

        else $fatal(1, "no strike rule for node class %s", node);
    endtask

    task automatic delay_q(input realtime settled);
        q_release = settled + strike_delay_ns;
        fork
            begin
                #(q_release - $realtime);
                // the wait is rounded to 1 ps, so the release takes the time it ends at
                q_release = $realtime;
                -> released;
            end
        join_none
    endtask

    // Q load energy
    logic [3:0] q_last = 4'bz;

    always @(Q) begin
        for (int b = 0; b < 4; b++)
            if (Q[b] === 1'b1 && q_last[b] !== 1'b1) energy_pj += E_Q_PJ;
        q_last = Q;
    end

endmodule

module vouchram (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CEN,
    input  logic       WEN,
    input  logic [5:0] A,
    input  logic [3:0] D,
    output logic [3:0] Q
);

    logic [3:0] RA, CS, WD;
    logic       PRE_N, WLEN, WE, SAE, OE;

    ctrl sequencer (.*);

    vouchram_model core (.*);

endmodule
