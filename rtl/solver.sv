// Zero-crossing solver after Digital Interpolating Phase Modulator for Wideband
// Outphasing Transmitters, section III.C.
//
// Latency is 8 clk cycles: the dphi sampled on rising edge n sets code just
// after rising edge n + 8.

module solver (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic [12:0] dphi,
    output logic [31:0] code
);

    localparam int STEPS = 6;

    // input register
    logic        in_valid;
    logic [12:0] in_dphi;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            in_valid <= 1'b0;
            in_dphi  <= '0;
        end else begin
            in_valid <= en;
            in_dphi  <= en ? dphi : '0;
        end
    end

    // phase accumulator, cleared while en is low
    logic        acc_valid;
    logic [11:0] rho;
    logic [11:0] acc_start;
    logic [12:0] acc_dphi;
    logic [13:0] acc_dphi3;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc_valid <= 1'b0;
            rho       <= '0;
            acc_start <= '0;
            acc_dphi  <= '0;
            acc_dphi3 <= '0;
        end else begin
            acc_valid <= in_valid && en;
            rho       <= in_valid ? rho + in_dphi[11:0] : '0;
            acc_start <= in_valid ? rho : '0;
            acc_dphi  <= in_dphi;
            acc_dphi3 <= {1'b0, in_dphi} + {in_dphi, 1'b0};
        end
    end

    // quarter start phases A_i mod 2 pi, in quarter units (pi = 8192) so that
    // i * dphi / 4 stays exact
    logic        start_valid;
    logic [12:0] start_dphi;
    logic [13:0] start_phase [4];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_valid <= 1'b0;
            start_dphi  <= '0;
            for (int i = 0; i < 4; i++) start_phase[i] <= '0;
        end else begin
            start_valid    <= acc_valid && en;
            start_dphi     <= acc_dphi;
            start_phase[0] <= {acc_start, 2'b00};
            start_phase[1] <= {acc_start, 2'b00} + {1'b0, acc_dphi};
            start_phase[2] <= {acc_start, 2'b00} + {acc_dphi, 1'b0};
            start_phase[3] <= {acc_start, 2'b00} + acc_dphi3;
        end
    end

    // Binary search, bit 5 of k first. With d_i the distance from A_i up to the
    // next multiple of pi, the quarter holds a crossing when d_i <= dphi, and
    // k_i = ceil(64 d_i / dphi) - 1 is the quotient of 64 d_i - 1 by dphi, taken
    // one bit a stage by restoring division.
    logic        step_valid [1:STEPS - 1];
    logic [12:0] step_dphi  [1:STEPS - 1];
    logic [12:0] remainder  [1:STEPS - 1][4];
    logic [5:0]  k          [1:STEPS][4];
    logic        level      [1:STEPS][4];
    logic        enable     [1:STEPS][4];

    for (genvar s = 0; s < STEPS; s++) begin : g_step
        logic        valid_in;
        logic [12:0] dphi_in;

        if (s == 0) begin : g_head
            assign valid_in = start_valid;
            assign dphi_in  = start_dphi;
        end else begin : g_body
            assign valid_in = step_valid[s];
            assign dphi_in  = step_dphi[s];
        end

        if (s < STEPS - 1) begin : g_pass
            always_ff @(posedge clk or negedge rst_n) begin
                if (!rst_n) begin
                    step_valid[s + 1] <= 1'b0;
                    step_dphi[s + 1]  <= '0;
                end else begin
                    step_valid[s + 1] <= valid_in && en;
                    step_dphi[s + 1]  <= dphi_in;
                end
            end
        end

        for (genvar i = 0; i < 4; i++) begin : g_quarter
            logic [12:0] remainder_in;
            logic [5:0]  k_in;
            logic        level_in;
            logic        enable_in;
            logic [13:0] trial;
            logic        borrow;
            /* verilator lint_off UNUSEDSIGNAL */
            logic [13:0] difference;
            /* verilator lint_on UNUSEDSIGNAL */

            // d_i - 1 is the complement of the phase above the last multiple of pi
            if (s == 0) begin : g_head
                assign remainder_in = ~start_phase[i][12:0];
                assign k_in         = '0;
                assign level_in     = start_phase[i][13];
                assign enable_in    = start_dphi > ~start_phase[i][12:0];
            end else begin : g_body
                assign remainder_in = remainder[s][i];
                assign k_in         = k[s][i];
                assign level_in     = level[s][i];
                assign enable_in    = enable[s][i];
            end

            assign trial      = {remainder_in, 1'b1};
            assign {borrow, difference} = {1'b0, trial} - {2'b00, dphi_in};

            if (s < STEPS - 1) begin : g_remainder
                always_ff @(posedge clk or negedge rst_n) begin
                    if (!rst_n) remainder[s + 1][i] <= '0;
                    else        remainder[s + 1][i] <= borrow ? trial[12:0] : difference[12:0];
                end
            end

            always_ff @(posedge clk or negedge rst_n) begin
                if (!rst_n) begin
                    k[s + 1][i]      <= '0;
                    level[s + 1][i]  <= 1'b0;
                    enable[s + 1][i] <= 1'b0;
                end else begin
                    k[s + 1][i]      <= k_in | (6'(!borrow) << (STEPS - 1 - s));
                    level[s + 1][i]  <= level_in;
                    enable[s + 1][i] <= enable_in && valid_in && en;
                end
            end
        end
    end

    for (genvar i = 0; i < 4; i++) begin : g_word
        assign code[8 * i +: 8] = {enable[STEPS][i], level[STEPS][i], k[STEPS][i]};
    end

endmodule
