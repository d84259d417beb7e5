//------------------------------------------------------------------------------
// conrill_pi.sv  PI loop filter, converter word to the fine word
//------------------------------------------------------------------------------
// p = gain y - off = Kp g_dco phi (doubled in the acquisition gear), Ki = Kp/32:
// integ = clamp(integ + p/32), fine = clamp(round(integ + p/32 + p + r)) from the integrator's sum
// before its clamp (they differ only while the integrator saturates), registered on ckl rising, one ckl
// period after the converter word's capture; r is the last rounding's remainder (error feedback: the
// fine word's rounding error reaches the DCO's frequency shaped by 1 - z^-1). Saturates, never wraps.
// The word comes as its parts, y = +-(10 y_cnt + y_st): gain y - off with the gear is one product-sum
// tree over the parts, its multiplicands (gear and sign applied) and offset formed from registers. After
// it, one carry-save sum and one adder each for the integrator and the fine word, formed with and
// without the hold; the hold, which comes from the phase error as late as the product, only selects.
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

    // carry-save sums of three and four operands, one adder each (c: carry into bit 0)
    function automatic logic signed [27:0] add3(input logic signed [27:0] a, b, d, input logic c);
        logic [27:0] s, k;
        s = a ^ b ^ d;
        k = {(a[26:0] & b[26:0]) | (a[26:0] & d[26:0]) | (b[26:0] & d[26:0]), c};
        add3 = s + k;
    endfunction
    function automatic logic signed [27:0] add4(input logic signed [27:0] a, b, d, e, input logic c);
        logic [27:0] s, k, s2, k2;
        s  = a ^ b ^ d;
        k  = {(a[26:0] & b[26:0]) | (a[26:0] & d[26:0]) | (b[26:0] & d[26:0]), 1'b0};
        s2 = s ^ k ^ e;
        k2 = {(s[26:0] & k[26:0]) | (s[26:0] & e[26:0]) | (k[26:0] & e[26:0]), c};
        add4 = s2 + k2;
    endfunction

    logic        [14:0] g_m;     // (gear ? 2 : 1) gain, Q.10 a step
    logic        [18:0] g10;     // 10 g_m
    logic signed [19:0] g10x;    // g10, or its complement when y < 0
    logic signed [15:0] g1x;     // g_m, likewise
    logic signed [24:0] off_g;   // (gear ? 2 : 1) off
    logic signed [27:0] p_g;     // (gear ? 2 : 1)(gain y - off), Q.10, below 2^16 LSB
    logic               p_hi, p_lo;
    logic signed [20:0] p_f;     // clamped to 512 LSB, for the fine word and the gear shift
    logic signed [27:0] a_i, a_t;          // integ (+ r + 1/2) + jump, Q.13: registers only
    logic signed [27:0] l_p, l_f, l_s;     // p/32 (floor), p_f, p_f at the gear shift, Q.13
    logic signed [27:0] i_h0, i_h1, t_h0, t_h1;   // integ + p/32 (+ p + r + 1/2), Q.13, without/with hold
    logic signed [24:0] i_next;
    logic        [7:0]  f_next;
    logic        [12:0] r_next;
    logic        [12:0] fres;    // the last rounding's remainder + 1/2 LSB, Q.13

    // -g m = ~g m + m: the complement's product and the word's parts, one tree
    assign g_m   = gear ? {gain[15:2], 1'b0} : {1'b0, gain[15:2]};
    assign g10   = 19'(g_m) * 19'd10;
    assign g10x  = y_neg ? ~$signed({1'b0, g10}) : $signed({1'b0, g10});
    assign g1x   = y_neg ? ~$signed({1'b0, g_m}) : $signed({1'b0, g_m});
    assign off_g = gear ? (25'(off) <<< 1) : 25'(off);
    assign p_g   = 28'(g10x) * $signed({1'b0, y_cnt}) + 28'(g1x) * 28'(y_st)
                 + (y_neg ? $signed({21'd0, y_cnt}) : 28'sd0) + (y_neg ? 28'(y_st) : 28'sd0) - 28'(off_g);

    // clamp from the top bits: above 2^19 - 1, or at or below -2^19
    assign p_hi  = !p_g[27] && (p_g[26:19] != '0);
    assign p_lo  =  p_g[27] && !((p_g[26:19] == '1) && (p_g[18:0] != '0));
    assign p_f   = p_hi ? FMAX : p_lo ? -FMAX : p_g[20:0];

    // i_sum = integ + x + floor((p/32 at Q.15 + 2)/4) = integ + x + (p >>> 2) + p[1], x = the gear
    // shift's p_f (ACQ) or the band jump (TRACK), never both on one edge
    assign a_i   = $signed({7'd0, integ}) + (shift ? 28'sd0 : (28'(jump) <<< 13));
    assign a_t   = $signed({7'd0, integ}) + $signed({15'd0, fres}) + (shift ? 28'sd0 : (28'(jump) <<< 13));
    assign l_p   = p_g >>> 2;
    assign l_f   = 28'(p_f) <<< 3;
    assign l_s   = shift ? l_f : 28'sd0;
    assign i_h0  = add3(a_i, l_p, l_s, p_g[1]);
    assign i_h1  = a_i + l_s;
    assign t_h0  = add4(a_t, l_p, l_f, l_s, p_g[1]);
    assign t_h1  = add3(a_t, l_f, l_s, 1'b0);

    // integrator clamp to 0..255 LSB, fine word clamp to 0..255 with its remainder
    function automatic logic signed [24:0] i_clamp(input logic signed [27:0] i);
        if (i[27])                                                      i_clamp = 25'sd0;
        else if (i[26:21] != '0 || (i[20:13] == '1 && i[12:0] != '0))  i_clamp = IMAX;
        else                                                            i_clamp = 25'(i);
    endfunction
    function automatic logic [20:0] f_clamp(input logic signed [27:0] t);   // {fine, remainder}
        if (t[27])                f_clamp = {8'd0, 13'd4096};
        else if (t[26:21] != '0)  f_clamp = {8'd255, 13'd4096};
        else                      f_clamp = t[20:0];
    endfunction

    assign i_next           = hold ? i_clamp(i_h1) : i_clamp(i_h0);
    assign {f_next, r_next} = hold ? f_clamp(t_h1) : f_clamp(t_h0);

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
            fine  <= f_next;
            fres  <= r_next;
        end
    end
endmodule
