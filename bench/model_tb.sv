`timescale 1ns/1ps

module model_tb;

    real period = 4.0;
    real high = 1.6;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       CEN = 1'b1;
    logic       WEN = 1'b1;
    logic [5:0] A = 6'd0;
    logic [3:0] D = 4'd0;
    wire  [3:0] Q;

    vouchram dut (.*);

    realtime read_edge = -1.0;
    realtime cycle_start;
    real     worst_access = 0.0;
    real     worst_energy = 0.0;
    real     cycle_energy;
    int      reads = 0;
    logic    reading = 1'b0;

    // access time: a change of Q against the rising edge of the read that caused it
    always @(Q)
        if (read_edge >= 0.0 && !$isunknown(Q) && $realtime - read_edge > worst_access)
            worst_access = $realtime - read_edge;

    initial begin : run
        string path, keyword;
        int    file, address, data, count;

        if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        count = $fscanf(file, "%s %f %f\n", keyword, period, high);
        if (count != 3 || keyword != "clock") $fatal(1, "%s: no clock line", path);

        while (!$feof(file)) begin
            count = $fscanf(file, "%s %d %d\n", keyword, address, data);
            if (count != 3) $fatal(1, "%s: unreadable line", path);
            if (keyword == "stop") break;

            // inputs settle in the low phase before the edge
            RST_N = keyword != "reset";
            CEN   = !(keyword == "read" || keyword == "write");
            WEN   = keyword != "write";
            A     = address;
            D     = data;
            #(period - high) CLK = 1'b1;

            cycle_energy = dut.core.energy_pj;
            if (reading && cycle_energy - cycle_start > worst_energy)
                worst_energy = cycle_energy - cycle_start;
            cycle_start = cycle_energy;
            reading = keyword == "read";
            if (reading) begin
                read_edge = $realtime;
                reads++;
            end
            #(high) CLK = 1'b0;
        end

        // one more edge, so the last read is seen
        #(period - high) CLK = 1'b1;
        if (reading && dut.core.energy_pj - cycle_start > worst_energy)
            worst_energy = dut.core.energy_pj - cycle_start;
        #(high) CLK = 1'b0;
        #(period - high);

        if (reads == 0) $fatal(1, "%s: no read", path);
        $display("model_access_ns = %.4f", worst_access);
        $display("model_read_pj = %.4f", worst_energy);
        $display("model_reads = %0d", reads);
        $finish;
    end

endmodule
