`timescale 1ns / 1ps

module solver_reset_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        en = 1'b0;
    logic [12:0] dphi = 'x;
    logic [31:0] code;
    logic [31:0] unknown = '0;
    int          samples = 0;

    solver dut (.clk, .rst_n, .en, .dphi, .code);

    always #1.25 clk = ~clk;

    task automatic sample(input int cycles);
        repeat (cycles) begin
            @(negedge clk);
            for (int b = 0; b < 32; b++) unknown[b] |= $isunknown(code[b]);
            samples++;
        end
    endtask

    // Every flop starts as x here, so any bit left out of the reset shows. dphi
    // stays x while en is low, because the solver must not pass it on then.
    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        sample(4);
        en = 1'b1;
        dphi = 13'd7168;
        sample(12);
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
