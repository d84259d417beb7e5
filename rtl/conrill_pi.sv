//------------------------------------------------------------------------------
// conrill_pi.sv  PI loop filter, converter word to the fine word
//------------------------------------------------------------------------------
// p = gain y - off = Kp g_dco phi (doubled in the acquisition gear), Ki = Kp/32:
// integ = clamp(integ + p/32), fine = clamp(round(integ + p + r)), registered on ckl rising, one ckl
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
    input  logic        [15:0] gain,       // k_hat Kp g_dco, fine LSB per step, Q4.12
    input  logic signed [24:0] off,        // Kp g_dco (eps + phi_set), fine LSB, Q.12, registered
    input  logic        [7:0]  fine_init,  // fine word while the loop is open
    input  logic        [7:0]  integ_init, // integrator value at loop close, fine LSB
    output logic        [7:0]  fine,       // DCO fine word, code up = frequency up
    output logic        [20:0] integ       // integrator, fine LSB, Q8.13
);
    localparam logic signed [25:0] PMAX = 26'sd16777215;       // 4096 LSB, Q.12: pins both rails
    localparam logic signed [29:0] IMAX = 30'sd255 <<< 13;

    logic signed [27:0] gy;      // gain y, Q.12
    logic signed [28:0] p_raw;
    logic signed [25:0] p;       // clamped, Q.12
    logic signed [26:0] p_g;     // with the gear, Q.12
    logic signed [29:0] i_sum;   // Q.13
    logic signed [29:0] i_next;
    logic signed [29:0] f_sum;   // Q.13
    logic signed [16:0] f_rnd;   // whole LSB
    logic signed [13:0] fres;    // remainder of the last rounding, Q.13, -0.5 to 0.5 LSB
    logic signed [29:0] f_res;

    assign gy     = y * $signed({1'b0, gain});
    assign p_raw  = 29'(gy) - 29'(off);
    assign p      = (p_raw > 29'(PMAX)) ? PMAX : (p_raw < -29'(PMAX)) ? -PMAX : 26'(p_raw);
    assign p_g    = gear ? (27'(p) <<< 1) : 27'(p);
    assign i_sum  = $signed({9'd0, integ}) + (hold ? 30'sd0 : 30'((p_g + 27'sd8) >>> 4))
                  + (shift ? (30'(p_g) <<< 1) : 30'sd0) + (30'(jump) <<< 13);
    assign i_next = (i_sum < 0) ? 30'sd0 : (i_sum > IMAX) ? IMAX : i_sum;
    assign f_sum  = i_next + (30'(p_g) <<< 1) + 30'(fres);
    assign f_rnd  = 17'((f_sum + 30'sd4096) >>> 13);
    assign f_res  = f_sum - (30'(f_rnd) <<< 13);

    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n) begin
            fine  <= 8'd128;
            integ <= 21'(128) << 13;
            fres  <= '0;
        end else if (!en) begin
            fine  <= fine_init;
            integ <= {integ_init, 13'd0};
            fres  <= '0;
        end else if (!freeze) begin
            integ <= 21'(i_next);
            if (f_rnd < 0) begin
                fine <= 8'd0;   fres <= '0;
            end else if (f_rnd > 17'sd255) begin
                fine <= 8'd255; fres <= '0;
            end else begin
                fine <= f_rnd[7:0]; fres <= 14'(f_res);
            end
        end
    end
endmodule
