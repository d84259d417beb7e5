//------------------------------------------------------------------------------
// conrill_lms.sv  LMS of the converter gain k_hat from phi and eps_acc
//------------------------------------------------------------------------------
// k_hat <- clamp(k_hat - mu phi eps, k_pre/2, 2 k_pre), mu = 2^-11 UI^-2
`timescale 1ps/1fs

module conrill_lms (
    input  logic               ckl,
    input  logic               rst_n,
    input  logic               load,               // k_hat = k_load, and k_load becomes the clamp's centre
    input  logic               reload,             // k_hat = k_load, clamp centre kept (cal refresh)
    input  logic        [13:0] k_load,             // UI per step, Q0.16
    input  logic               en,
    input  logic               freeze,             // |phi| > 0.5 UI or converter saturated
    input  logic signed [10:0] phi,                // UI, Q.10, |phi| <= 0.5 UI whenever it is used
    input  logic signed [13:0] eps,                // eps_acc as subtracted, UI, Q.12
    output logic        [13:0] k_hat               // Q0.16
);
    logic        [13:0] k_pre;                     // preset: the clamp's centre
    logic        [22:0] acc;                       // k_hat, Q0.24, below 0.5
    logic signed [24:0] prod;                      // phi eps, Q.22
    logic signed [15:0] step;                      // mu phi eps, Q.24, rounded
    logic signed [23:0] upd;
    logic        [22:0] lo, hi;
    logic        [14:0] k_rnd;

    assign prod = phi * eps;
    assign step = 16'((prod + 25'sd256) >>> 9);
    assign upd  = $signed({1'b0, acc}) - 24'(step);
    assign lo   = {2'd0, k_pre, 7'd0};             // 0.5 of the preset
    assign hi   = {k_pre, 9'd0};                   // 2 x the preset

    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n) begin
            acc <= '0; k_pre <= '0;
        end else if (load) begin
            acc <= {1'b0, k_load, 8'd0}; k_pre <= k_load;
        end else if (reload) begin
            acc <= {1'b0, k_load, 8'd0};
        end else if (en && !freeze) begin
            acc <= (upd < $signed({1'b0, lo})) ? lo : (upd > $signed({1'b0, hi})) ? hi : 23'(upd);
        end
    end

    assign k_rnd = 15'((24'(acc) + 24'd128) >> 8);
    assign k_hat = k_rnd[14] ? 14'h3FFF : k_rnd[13:0];
endmodule
