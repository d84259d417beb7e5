//------------------------------------------------------------------------------
// conrill_gain.sv  Serial shift-add unit of the loop's slow products
//------------------------------------------------------------------------------
// One 24 x 16 shift-add multiplier, 16 cycles a product and one to load, in a round of four slots:
//   0  phi_set = N x PHI_SET                    UI, Q5.19
//   1  k       = Kp x g_dco                     fine LSB per UI, Q7.12 (saturates below 128)
//   2  gain    = k x k_hat                      fine LSB per converter step, Q4.12 (saturates below 16)
//   3  k_phi   = k x phi_set                    fine LSB, Q12.12
// A round takes 68 cycles and runs again at once, so gain follows the LMS's k_hat within 136 cycles.
// restart (commit, k_hat loaded, g_dco new) starts a round at slot 0; ok is 1 from the end of the first
// whole round after it.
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
    logic [4:0]  n;                        // 0 load, 1..16 shift-add steps
    logic [23:0] a;
    logic [15:0] b;
    logic [24:0] acc;                      // a x b / 2^steps, one carry bit
    logic [24:0] sum;

    assign sum = acc + (b[0] ? {1'b0, a} : 25'd0);

    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n) begin
            slot <= '0; n <= '0; a <= '0; b <= '0; acc <= '0; ok <= 1'b0;
            phi_set <= '0; k <= '0; gain <= '0; k_phi <= '0;
        end else if (restart) begin
            slot <= '0; n <= '0; ok <= 1'b0;
        end else if (n == 5'd0) begin
            acc <= '0; n <= 5'd1;
            case (slot)
                2'd0: begin a <= n_q20[24:1];        b <= phi_set_fr;    end
                2'd1: begin a <= {kp, 8'd0};         b <= g_dco;         end
                2'd2: begin a <= {1'b0, k, 4'd0};    b <= {2'd0, k_hat}; end
                2'd3: begin a <= phi_set;            b <= k[18:3];       end
            endcase
        end else begin
            acc <= sum >> 1;
            b   <= b >> 1;
            n   <= (n == 5'd16) ? 5'd0 : n + 5'd1;
            if (n == 5'd16) begin
                slot <= slot + 2'd1;
                case (slot)
                    2'd0: phi_set <= sum[24:1];
                    2'd1: k       <= (sum[24:20] != '0) ? '1 : sum[19:1];
                    2'd2: gain    <= (sum[24:21] != '0) ? '1 : sum[20:5];
                    2'd3: begin k_phi <= sum[24:1]; ok <= 1'b1; end
                endcase
            end
        end
    end
endmodule
