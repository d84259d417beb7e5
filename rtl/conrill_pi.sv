//------------------------------------------------------------------------------
// conrill_pi.sv  PI loop filter, converter word to the fine word
//------------------------------------------------------------------------------
// p = gain y - off = Kp g_dco phi (doubled in the acquisition gear), Ki = Kp/32:
// integ = clamp(integ + p/32), fine = clamp(round(integ + p/32 + p + r)) from the integrator's sum
// before its clamp (they differ only while the integrator saturates), registered on ckl rising, one ckl
// period after the converter word's capture; r is the last rounding's remainder (error feedback: the
// fine word's rounding error reaches the DCO's frequency shaped by 1 - z^-1). Saturates, never wraps.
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
    input  logic signed [10:0] y,          // converter word, steps
    input  logic        [15:0] gain,       // k_hat Kp g_dco, fine LSB per step, Q4.12 (used to 2^-10)
    input  logic signed [23:0] off,        // Kp g_dco (eps + phi_set), fine LSB, Q.10, registered
    input  logic        [7:0]  fine_init,  // fine word while the loop is open
    input  logic        [7:0]  integ_init, // integrator value at loop close, fine LSB
    output logic        [7:0]  fine,       // DCO fine word, code up = frequency up
    output logic        [20:0] integ       // integrator, fine LSB, Q8.13
);
    localparam logic signed [20:0] FMAX = 21'sd524287;         // 512 LSB, Q.10: beyond the fine range
    localparam logic signed [24:0] IMAX = 25'sd255 <<< 13;

    logic signed [24:0] gy;      // gain y, Q.10
    logic signed [25:0] p_raw;
    logic signed [25:0] p;       // Q.10, below 2^15 LSB
    logic signed [26:0] p_g;     // with the gear
    logic signed [20:0] p_f;     // clamped to 512 LSB, for the fine word and the gear shift
    logic signed [27:0] i_sum4;  // Q.15
    logic signed [25:0] i_sum;   // Q.13
    logic signed [24:0] i_next;
    logic signed [26:0] t;       // integ + p/32 + p + r + 1/2, Q.13
    logic        [12:0] fres;    // the last rounding's remainder + 1/2 LSB, Q.13

    assign gy     = y * $signed({1'b0, gain[15:2]});
    assign p_raw  = 26'(gy) - 26'(off);
    assign p      = 26'(p_raw);
    assign p_g    = gear ? (27'(p) <<< 1) : 27'(p);
    assign p_f    = (p_g > 27'(FMAX)) ? FMAX : (p_g < -27'(FMAX)) ? -FMAX : 21'(p_g);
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
