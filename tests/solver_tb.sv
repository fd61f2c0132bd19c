`timescale 1ns / 1ps

module solver_tb;

    localparam int LATENCY = 8;
    localparam int EDGES = 6000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        en = 1'b0;
    logic [12:0] dphi = '0;
    logic [31:0] code;

    solver dut (.clk, .rst_n, .en, .dphi, .code);

    always #1.25 clk = ~clk;

    // reference words, by the clock edge that sampled them
    logic [31:0] expected_word [EDGES];
    logic [3:0]  expected_enable [EDGES];
    int          high_run [EDGES];
    int          sample_dphi [EDGES];

    int edge_count = 0;
    int phase = 0;
    int run = 0;
    int passed = 0;
    int crossings = 0;
    int failed = 0;
    int seed = 17;

    // Crossings of every multiple of pi in (phase, phase + step], each placed in
    // its quarter from the real crossing time t_c in LSB after the sample start.
    task automatic reference(input int start, input int step, output logic [31:0] word, output logic [3:0] enable);
        real t_c;
        int quarter;
        int k;
        word = '0;
        enable = '0;
        for (int m = 1; m <= 7; m++) begin
            if (step > 0 && m * 2048 > start && m * 2048 <= start + step) begin
                t_c = (m * 2048.0 - start) * 256.0 / step;
                quarter = int'($ceil(t_c / 64.0)) - 1;
                k = int'($ceil(t_c)) - 1 - 64 * quarter;
                if (quarter < 0 || quarter > 3 || k < 0 || k > 63 || enable[quarter]) begin
                    $display("FAIL reference: start %0d step %0d crossing %0d gives quarter %0d k %0d", start, step, m, quarter, k);
                    failed++;
                end else begin
                    enable[quarter] = 1'b1;
                    word[8 * quarter +: 8] = {1'b1, m % 2 == 0, 6'(k)};
                end
            end
        end
    endtask

    // sample, then compare the word that leaves the pipeline on this edge
    always @(posedge clk) begin
        logic [31:0] word;
        logic [3:0] enable;
        int source;
        bit bad;
        if (rst_n) begin
            run = en ? run + 1 : 0;
            if (en) begin
                reference(phase, int'(dphi), word, enable);
                phase = (phase + int'(dphi)) % 4096;
            end else begin
                word = '0;
                enable = '0;
                phase = 0;
            end
            expected_word[edge_count] = word;
            expected_enable[edge_count] = enable;
            high_run[edge_count] = run;
            sample_dphi[edge_count] = int'(dphi);

            #0.1;
            source = edge_count - LATENCY;
            bad = $isunknown(code);
            if (source >= 0) begin
                for (int i = 0; i < 4; i++) begin
                    if (expected_enable[source][i] && high_run[edge_count] > LATENCY) begin
                        bad |= code[8 * i +: 8] !== expected_word[source][8 * i +: 8];
                        crossings++;
                    end else begin
                        bad |= code[8 * i + 7] !== 1'b0;
                    end
                end
            end
            if (bad) begin
                failed++;
                if (failed <= 10) begin
                    $display("FAIL edge %0d: code %h, expected %h (enables %b, dphi %0d)", edge_count, code,
                             source >= 0 ? expected_word[source] : 32'h0, source >= 0 ? expected_enable[source] : 4'h0,
                             source >= 0 ? sample_dphi[source] : 0);
                end
            end else begin
                passed++;
            end
            edge_count++;
        end
    end

    task automatic hold(input logic enable, input int value, input int cycles);
        repeat (cycles) begin
            @(negedge clk);
            en = enable;
            dphi = 13'(value);
        end
    endtask

    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        // en low, then the edge cases
        for (int n = 0; n < 6; n++) hold(1'b0, $unsigned($random(seed)) % 8192, 1);
        hold(1'b1, 0, 20);
        hold(1'b1, 1, 20);
        hold(1'b1, 4096, 20);
        hold(1'b1, 7168, 40);
        hold(1'b1, 8191, 40);
        hold(1'b1, 2048, 1);
        hold(1'b1, 4096, 20);

        // random increments over the whole word, then over the working range
        for (int n = 0; n < 2000; n++) hold(1'b1, $unsigned($random(seed)) % 8192, 1);
        for (int n = 0; n < 2000; n++) hold(1'b1, $unsigned($random(seed)) % 7169, 1);

        // short en-low gaps restart the phase and refill the pipeline
        for (int gap = 1; gap <= 4; gap++) begin
            hold(1'b0, $unsigned($random(seed)) % 8192, gap);
            for (int n = 0; n < 30; n++) hold(1'b1, $unsigned($random(seed)) % 8192, 1);
        end
        hold(1'b1, 7168, 10);
        hold(1'b0, 7168, LATENCY + 4);

        @(negedge clk);
        $display("solver_tb: %0d crossings compared", crossings);
        $display("failures = %0d", failed + (crossings < 1000));
        $display("solver_tb: %0d passed, %0d failed", passed, failed);
        if (failed > 0 || crossings < 1000) $fatal(1, "solver_tb: %0d words differ from the reference", failed);
        $finish;
    end

endmodule
