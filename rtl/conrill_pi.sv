//------------------------------------------------------------------------------
// conrill_pi.sv  PI loop filter, converter word to the fine word
//------------------------------------------------------------------------------
// p = gain y - off = Kp g_dco phi (doubled in the acquisition gear), Ki = Kp/32:
// integ = clamp(integ + p/32), fine = clamp(round(integ + p/32 + p + r)) from the integrator's sum
// before its clamp (they differ only while the integrator saturates), registered on ckl rising, one ckl
// period after the converter word's capture; r is the last rounding's remainder (error feedback: the
// fine word's rounding error reaches the DCO's frequency shaped by 1 - z^-1). Saturates, never wraps.
// The word comes as its parts, y = +-(10 y_cnt + y_st): gain y - off with the gear is one product-sum
// tree over the parts, its multiplicands (sign and gear applied) and offset formed from registers.
`timescale 1ps/1fs

module conrill_pi (
    input  logic               ckl,
    input  logic               rst_n,
    input  logic               en,         // loop closed
    input  logic               hold,       // freeze the integrator (converter saturated, |phi| large)
    input  logic               freeze,     // hold fine and integrator (word invalid, loss of lock)
    input  logic               shift,      // gear shift: integrator takes the dropped proportional part
    input  logic               gear,       // acquisition gear: gains doubled
    input  logic signed [8:0]  jump,       // added to the integrator, fine LSB (band re-centring)
    input  logic        [6:0]  y_cnt,      // converter word y = +-(10 y_cnt + y_st), steps
    input  logic signed [5:0]  y_st,
    input  logic               y_neg,
    input  logic        [15:0] gain,       // k_hat Kp g_dco, fine LSB per step, Q4.12 (used to 2^-10)
    input  logic signed [23:0] off,        // Kp g_dco (eps + phi_set), fine LSB, Q.10, registered
    input  logic        [7:0]  fine_init,  // fine word while the loop is open
    input  logic        [7:0]  integ_init, // integrator value at loop close, fine LSB
    output logic        [7:0]  fine,       // DCO fine word, code up = frequency up
    output logic        [20:0] integ       // integrator, fine LSB, Q8.13
);
    localparam logic signed [20:0] FMAX = 21'sd524287;         // 512 LSB, Q.10: beyond the fine range
    localparam logic signed [24:0] IMAX = 25'sd255 <<< 13;

    logic signed [16:0] g1;      // +-(gear ? 2 : 1) gain, Q.10 a step
    logic signed [20:0] g10;     // 10 g1
    logic signed [24:0] off_g;   // (gear ? 2 : 1) off
    logic signed [27:0] p_g;     // (gear ? 2 : 1)(gain y - off), Q.10, below 2^16 LSB
    logic signed [20:0] p_f;     // clamped to 512 LSB, for the fine word and the gear shift
    logic signed [27:0] i_sum4;  // Q.15
    logic signed [25:0] i_sum;   // Q.13
    logic signed [24:0] i_next;
    logic signed [26:0] t;       // integ + p/32 + p + r + 1/2, Q.13
    logic        [12:0] fres;    // the last rounding's remainder + 1/2 LSB, Q.13

    logic        [15:0] g_m;     // (gear ? 2 : 1) gain, the magnitude
    assign g_m   = gear ? {1'b0, gain[15:2], 1'b0} : {2'b0, gain[15:2]};
    assign g1    = y_neg ? -$signed({1'b0, g_m}) : $signed({1'b0, g_m});
    assign g10   = 21'(g1) * 21'sd10;
    assign off_g = gear ? (25'(off) <<< 1) : 25'(off);
    assign p_g   = 28'(g10) * $signed({1'b0, y_cnt}) + 28'(g1) * 28'(y_st) - 28'(off_g);
    assign p_f   = (p_g > 28'(FMAX)) ? FMAX : (p_g < -28'(FMAX)) ? -FMAX : 21'(p_g);
    // p/32 rounded at Q.13 as the sum's two lowest bits; the gear shift (ACQ) and the band jump (TRACK)
    // never come on one edge, so one operand carries either
    assign i_sum4 = $signed({5'd0, integ, 2'd2}) + (hold ? 28'sd0 : 28'(p_g))
                  + (shift ? (28'(p_f) <<< 5) : (28'(jump) <<< 15));
    assign i_sum  = 26'(i_sum4 >>> 2);
    assign i_next = (i_sum < 0) ? 25'sd0 : (i_sum > 26'(IMAX)) ? IMAX : 25'(i_sum);
    assign t      = 27'(i_sum) + (27'(p_f) <<< 3) + $signed({14'd0, fres});   // the clamp off the path

    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n) begin
            fine  <= 8'd128;
            integ <= 21'(128) << 13;
            fres  <= 13'd4096;
        end else if (!en) begin
            fine  <= fine_init;
            integ <= {integ_init, 13'd0};
            fres  <= 13'd4096;
        end else if (!freeze) begin
            integ <= 21'(i_next);
            if (t < 0) begin
                fine <= 8'd0;   fres <= 13'd4096;
            end else if (t[26:13] > 14'd255) begin
                fine <= 8'd255; fres <= 13'd4096;
            end else begin
                fine <= t[20:13]; fres <= t[12:0];
            end
        end
    end
endmodule
