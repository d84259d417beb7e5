//------------------------------------------------------------------------------
// conrill_pi.sv  PI loop filter, phase error to the fine word
//------------------------------------------------------------------------------
// fine = clamp(round(integ + Kp phi + r)), integ = clamp(integ + Ki phi), registered on ckl falling
// (the ref rising edge); r is the last rounding's remainder (error feedback: the fine word's rounding
// error reaches the DCO's frequency shaped by 1 - z^-1). Saturates, never wraps.
`timescale 1ps/1fs

module conrill_pi (
    input  logic               ckl,        // logic clock; this block registers on its falling edge
    input  logic               rst_n,      // asynchronous reset, active low
    input  logic               en,         // loop closed
    input  logic               hold,       // freeze the integrator (converter saturated, |phi| large)
    input  logic               freeze,     // hold fine and integrator (word invalid, loss of lock)
    input  logic               shift,      // gear shift: integrator takes the dropped proportional part
    input  logic signed [8:0]  jump,       // added to the integrator, fine LSB (band re-centring)
    input  logic signed [31:0] phi,        // phase error, UI, Q.16
    input  logic        [15:0] kp,         // proportional gain, fine LSB per UI, Q8.8
    input  logic        [15:0] ki,         // integral gain, fine LSB per UI, Q8.8
    input  logic        [7:0]  fine_init,  // fine word while the loop is open
    input  logic        [7:0]  integ_init, // integrator value at loop close, fine LSB
    output logic        [7:0]  fine,       // DCO fine word, code up = frequency up
    output logic signed [24:0] integ       // integrator, fine LSB, Q.16
);
    localparam logic signed [24:0] IMAX = 25'sd255 <<< 16;   // fine code 255

    logic signed [23:0] phi_c;   // phi clamped to +-128 UI: keeps the multipliers 24 x 17
    logic signed [40:0] p_full;  // Kp*phi, Q.24
    logic signed [40:0] i_full;  // Ki*phi, Q.24
    logic signed [31:0] p_q16;   // proportional part, fine LSB, Q.16 (clamped)
    logic signed [31:0] i_step;  // integrator increment, fine LSB, Q.16 (clamped)
    logic signed [31:0] i_sum;   // integ + increment before the clamp
    logic signed [24:0] i_next;  // clamped integrator
    logic signed [31:0] f_sum;   // integ + proportional, Q.16
    logic signed [31:0] f_rnd;   // rounded to whole LSB
    logic signed [16:0] fres;    // remainder of the last rounding, Q.16, -0.5 to 0.5 LSB
    logic signed [31:0] f_res;   // this rounding's remainder

    function automatic logic signed [31:0] clamp32(input logic signed [40:0] x);
        // Q.24 -> Q.16 with a clamp to +-2^30 (far beyond the fine range; only keeps sign and saturation)
        logic signed [40:0] s;
        s = x >>> 8;
        clamp32 = (s > 41'sd1073741823)  ? 32'sd1073741823 :
                  (s < -41'sd1073741824) ? -32'sd1073741824 : 32'(s);
    endfunction

    // phi clamped to +-128 UI
    assign phi_c  = (phi > 32'sd8388607)  ? 24'sd8388607 :
                    (phi < -32'sd8388608) ? -24'sd8388608 : 24'(phi);
    assign p_full = phi_c * $signed({1'b0, kp});                  // Kp*phi, Q.24
    assign i_full = phi_c * $signed({1'b0, ki});                  // Ki*phi, Q.24
    assign p_q16  = clamp32(p_full);
    assign i_step = clamp32(i_full);
    assign i_sum  = 32'(integ) + (hold ? 32'sd0 : i_step) + (shift ? p_q16 : 32'sd0) + (32'(jump) <<< 16);
    assign i_next = (i_sum < 0)           ? 25'sd0 :              // saturate at code 0
                    (i_sum > 32'(IMAX))   ? IMAX   :              // saturate at code 255
                                            25'(i_sum);
    assign f_sum  = 32'(i_next) + p_q16 + 32'(fres);              // integ + Kp*phi + remainder
    assign f_rnd  = (f_sum + 32'sd32768) >>> 16;                  // round to the nearest LSB
    assign f_res  = f_sum - (f_rnd <<< 16);

    always_ff @(negedge ckl or negedge rst_n) begin
        if (!rst_n) begin
            fine  <= 8'd128;
            integ <= 25'sd128 <<< 16;
            fres  <= '0;
        end else if (!en) begin
            fine  <= fine_init;
            integ <= $signed({1'b0, integ_init, 16'd0});
            fres  <= '0;
        end else if (!freeze) begin
            integ <= i_next;
            if (f_rnd < 0) begin                                  // never wraps below 0
                fine <= 8'd0;   fres <= '0;
            end else if (f_rnd > 32'sd255) begin                  // never wraps above 255
                fine <= 8'd255; fres <= '0;
            end else begin
                fine <= f_rnd[7:0]; fres <= 17'(f_res);
            end
        end
    end
endmodule
