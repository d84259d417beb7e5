//------------------------------------------------------------------------------
// conrill_mash.sv  MASH 1-1 of the divider ratio, and its accumulated error
//------------------------------------------------------------------------------
`timescale 1ps/1fs

module conrill_mash (
    input  logic               clk,      // ckl (ref inverted): state on rising edges, r on falling ones
    input  logic               rst_n,    // asynchronous reset, active low
    input  logic               en,       // 1: step every cycle; 0: hold cleared (r = n_int, eps = 0)
    input  logic        [4:0]  n_int,    // integer part, 16..24
    input  logic        [19:0] frac,     // fractional part, 2^-20 steps (238 Hz at 250 MHz)
    output logic        [4:0]  r,        // divider ratio (n_int-1 .. n_int+2), half a cycle early
    output logic signed [20:0] eps_acc   // accumulated error of the edge r shapes, 2^-20 UI
);
    logic [19:0] acc1, acc2;   // accumulator states e1, e2 (fractions of one UI)
    logic        c2_d;         // c2 one cycle back, for (1 - z^-1) c2
    logic [20:0] s1, s2;       // sums with their carries
    // r = n_int + c1 + c2 - c2(z^-1); the edge that r shapes lies e2(z^-1) - e2 UI after the ideal
    // fractional divider's, counted from the clear
    logic [5:0]  r_next;       // n_int + c1 + c2 - c2_d, one bit of headroom

    assign s1 = {1'b0, acc1} + {1'b0, frac};          // first stage: e1 + f
    assign s2 = {1'b0, acc2} + {1'b0, s1[19:0]};      // second stage: e2 + new e1
    assign r_next = {1'b0, n_int} + {5'd0, s1[20]} + {5'd0, s2[20]} - {5'd0, c2_d};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc1 <= '0; acc2 <= '0; c2_d <= 1'b0;
            eps_acc <= '0;
        end else if (!en) begin
            acc1 <= '0; acc2 <= '0; c2_d <= 1'b0;
            eps_acc <= '0;                             // held: no fractional stepping yet
        end else begin
            acc1 <= s1[19:0];
            acc2 <= s2[19:0];
            c2_d <= s2[20];
            eps_acc <= $signed({s2[20], 20'd0}) - $signed({1'b0, s1[19:0]}); // e2_{k-1} - e2_k = c2 - e1_k
        end
    end

    // r is registered on the falling edge (ref rising), so that it settles about 1.5 ns before div_mmd
    // copies it, one to two ckp periods after ref falls. en and the state change on rising edges only,
    // so r holds what the next rising edge would register, half a cycle early.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)   r <= 5'd16;
        else if (!en) r <= n_int;
        else          r <= r_next[4:0];
    end
endmodule
