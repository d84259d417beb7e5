//------------------------------------------------------------------------------
// conrill_gain.sv  Serial shift-add unit of the loop's slow products
//------------------------------------------------------------------------------
// One 24 x 16 shift-add multiplier, four bits of b a cycle: 4 cycles a product, the next product's
// operands loaded as one ends, in a round of four slots:
//   0  phi_set = N x PHI_SET                    UI, Q5.19
//   1  k       = Kp x g_dco                     fine LSB per UI, Q7.12 (saturates below 128)
//   2  gain    = k x k_hat                      fine LSB per converter step, Q4.12 (saturates below 16)
//   3  k_phi   = k x phi_set                    fine LSB, Q12.12
// A round takes 16 cycles and runs again at once, so gain follows the LMS's k_hat within 32 cycles.
// restart (commit, k_hat loaded, g_dco new) loads slot 0 on the next edge; ok is 1 from the end of the
// first whole round after it, 17 cycles on.
`timescale 1ps/1fs

module conrill_gain (
    input  logic               ckl,
    input  logic               rst_n,
    input  logic               restart,
    input  logic        [24:0] n_q20,      // N, Q5.20
    input  logic        [15:0] phi_set_fr, // interval / T_ref, Q0.16
    input  logic        [15:0] kp,         // fine LSB per UI at K_DCO,nominal, Q8.8
    input  logic        [15:0] g_dco,      // Q4.12
    input  logic        [13:0] k_hat,      // UI per step, Q0.16
    output logic        [23:0] phi_set,    // UI, Q5.19
    output logic        [18:0] k,          // Q7.12
    output logic        [15:0] gain,       // Q4.12
    output logic        [23:0] k_phi,      // Q12.12
    output logic               ok
);
    logic [1:0]  slot;
    logic [1:0]  n;                        // shift-add step of the product
    logic        ld;                       // load slot 0's operands on this edge
    logic [23:0] a;
    logic [15:0] b;
    logic [23:0] acc;                      // a x b / 16^steps
    logic [27:0] sum;
    logic [18:0] k_new;
    logic [1:0]  nxt;
    logic [23:0] a_nxt;
    logic [15:0] b_nxt;

    assign sum   = 28'(acc) + 28'(a) * 28'(b[3:0]);
    assign k_new = (sum[27:23] != '0) ? '1 : sum[22:4];
    assign nxt   = ld ? 2'd0 : slot + 2'd1;

    // operands of the next slot; slot 2 takes k as slot 1 ends
    always_comb begin
        case (nxt)
            2'd0:    begin a_nxt = n_q20[24:1];                 b_nxt = phi_set_fr;    end
            2'd1:    begin a_nxt = {kp, 8'd0};                  b_nxt = g_dco;         end
            2'd2:    begin a_nxt = {1'b0, k_new, 4'd0};         b_nxt = {2'd0, k_hat}; end
            default: begin a_nxt = phi_set;                     b_nxt = k[18:3];       end
        endcase
    end

    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n) begin
            slot <= '0; n <= '0; ld <= 1'b1; a <= '0; b <= '0; acc <= '0; ok <= 1'b0;
            phi_set <= '0; k <= '0; gain <= '0; k_phi <= '0;
        end else if (restart) begin
            ld <= 1'b1; ok <= 1'b0;
        end else if (ld || n == 2'd3) begin
            if (!ld) begin
                case (slot)
                    2'd0: phi_set <= sum[27:4];
                    2'd1: k       <= k_new;
                    2'd2: gain    <= (sum[27:24] != '0) ? '1 : sum[23:8];
                    2'd3: begin k_phi <= sum[27:4]; ok <= 1'b1; end
                endcase
            end
            ld <= 1'b0; slot <= nxt; n <= '0; acc <= '0; a <= a_nxt; b <= b_nxt;
        end else begin
            acc <= sum[27:4];
            b   <= b >> 4;
            n   <= n + 2'd1;
        end
    end
endmodule
