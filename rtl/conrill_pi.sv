// conrill_pi: proportional-integral loop filter, phase error (UI) to the DCO's fine word.
//
//   integ_k = clamp(integ_{k-1} + Ki*phi_k, 0, 255)          unless hold (integrator frozen)
//   fine_k  = clamp(round(integ_k + Kp*phi_k), 0, 255)        saturating, never wrapping
// phi in UI (Q.16, positive = divider late = DCO slow, so fine goes up), Kp and Ki in fine LSB per UI
// (Q8.8), integ in fine LSB (Q.16). Registered on the falling edge of ckl, i.e. the ref rising edge
// that follows the capture of the converter word on ckl: 0.9 reference cycles after the divider edge
// it answers (review R7). phi is combinational from the words captured on ckl half a cycle earlier.
// While en is low the filter is open: fine = fine_init and integ = integ_init (presets).
// Gains and their L(z) arithmetic: doc/notes/logic-loop-gains.md.
`timescale 1ps/1fs

module conrill_pi (
    input  logic               ckl,        // logic clock; this block registers on its falling edge
    input  logic               rst_n,      // asynchronous reset, active low
    input  logic               en,         // loop closed
    input  logic               hold,       // freeze the integrator (converter saturated, |phi| large)
    input  logic signed [31:0] phi,        // phase error, UI, Q.16
    input  logic        [15:0] kp,         // proportional gain, fine LSB per UI, Q8.8
    input  logic        [15:0] ki,         // integral gain, fine LSB per UI, Q8.8
    input  logic        [7:0]  fine_init,  // fine word while the loop is open
    input  logic        [7:0]  integ_init, // integrator value at loop close, fine LSB
    output logic        [7:0]  fine,       // DCO fine word, code up = frequency up
    output logic signed [24:0] integ       // integrator, fine LSB, Q.16 (for the LMS and registers later)
);
    localparam logic signed [24:0] IMAX = 25'sd255 <<< 16;   // integrator top: fine code 255

    logic signed [23:0] phi_c;   // phi clamped to +-128 UI: keeps the multipliers 24 x 17
    logic signed [40:0] p_full;  // Kp*phi, Q.24
    logic signed [40:0] i_full;  // Ki*phi, Q.24
    logic signed [31:0] p_q16;   // proportional part, fine LSB, Q.16 (clamped)
    logic signed [31:0] i_step;  // integrator increment, fine LSB, Q.16 (clamped)
    logic signed [31:0] i_sum;   // integ + increment before the clamp
    logic signed [24:0] i_next;  // clamped integrator
    logic signed [31:0] f_sum;   // integ + proportional, Q.16
    logic signed [31:0] f_rnd;   // rounded to whole LSB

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
    assign i_sum  = 32'(integ) + (hold ? 32'sd0 : i_step);        // integ + Ki*phi, or frozen
    assign i_next = (i_sum < 0)           ? 25'sd0 :              // saturate at code 0
                    (i_sum > 32'(IMAX))   ? IMAX   :              // saturate at code 255
                                            25'(i_sum);
    assign f_sum  = 32'(i_next) + p_q16;                          // integ + Kp*phi
    assign f_rnd  = (f_sum + 32'sd32768) >>> 16;                  // round to the nearest LSB

    always_ff @(negedge ckl or negedge rst_n) begin
        if (!rst_n) begin
            fine  <= 8'd128;
            integ <= 25'sd128 <<< 16;
        end else if (!en) begin
            fine  <= fine_init;
            integ <= $signed({1'b0, integ_init, 16'd0});
        end else begin
            integ <= i_next;
            if (f_rnd < 0)              fine <= 8'd0;             // never wraps below 0
            else if (f_rnd > 32'sd255)  fine <= 8'd255;           // never wraps above 255
            else                        fine <= f_rnd[7:0];
        end
    end
endmodule
