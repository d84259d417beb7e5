//------------------------------------------------------------------------------
// conrill_lms.sv  LMS of the converter gain k_hat from phi and eps_acc
//------------------------------------------------------------------------------
`timescale 1ps/1fs

module conrill_lms #(
    parameter int unsigned MU_SHIFT = 15           // mu = 2^-11 UI^-2 with the Q.36 product
) (
    input  logic               ckl,
    input  logic               rst_n,
    input  logic               load,               // k_hat = k_load, and k_load becomes the clamp's centre
    input  logic               reload,             // k_hat = k_load, clamp centre kept (cal refresh)
    input  logic        [15:0] k_load,             // UI per step, Q0.16
    input  logic               en,
    input  logic               freeze,             // |phi| > 0.5 UI or converter saturated
    input  logic signed [31:0] phi,                // UI, Q.16
    input  logic signed [20:0] eps,                // eps_acc as subtracted, UI, Q.20
    output logic        [15:0] k_hat
);
    logic        [15:0] k_pre;                     // preset: the clamp's centre
    logic signed [35:0] acc;                       // k_hat, Q.32
    logic signed [17:0] phi_c;                     // |phi| < 0.5 UI whenever it is used
    logic signed [38:0] prod;                      // phi eps, Q.36
    logic signed [35:0] upd, lo, hi;

    assign phi_c = (phi > 32'sd65535) ? 18'sd65535 : (phi < -32'sd65535) ? -18'sd65535 : 18'(phi);
    assign prod  = phi_c * eps;
    assign upd   = acc - 36'(prod >>> MU_SHIFT);
    assign lo    = $signed({4'd0, k_pre, 16'd0}) >>> 1;   // 0.5 of the preset
    assign hi    = $signed({4'd0, k_pre, 16'd0}) <<< 1;   // 2 x the preset

    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n) begin
            acc <= '0; k_pre <= '0;
        end else if (load) begin
            acc <= $signed({4'd0, k_load, 16'd0}); k_pre <= k_load;
        end else if (reload) begin
            acc <= $signed({4'd0, k_load, 16'd0});
        end else if (en && !freeze) begin
            acc <= (upd < lo) ? lo : (upd > hi) ? hi : upd;
        end
    end

    assign k_hat = 16'((acc + 36'sd32768) >>> 16);
endmodule
