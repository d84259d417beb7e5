//------------------------------------------------------------------------------
// tdc_decode_standin.sv  Stand-in of the converter decode for benches
//------------------------------------------------------------------------------
// raw = {p2[4:0], c2[3:0], p1[4:0], c1[5:0], sgn}
//   p[k] = ph_k, the five state bits of a 5-stage inverting gated ring (ph_k = not n_k, analog/tdc_gro.sp);
//   c counts rising edges of ph0, free running mod 2^bits (analog/tdc_cnt.sp).
//   State code (derived from that ring): j = p ^ 5'b01010 is a Johnson code, bit 0 first,
//   state 0..9 = 00000, 00001, 00011, 00111, 01111, 11111, 11110, 11100, 11000, 10000;
//   ph0 rises on the step 0 -> 1, so c has already counted states 1..9 and 0 of its cycle:
//   position P = 10*c + (state + 9) mod 10.
//   y1 = (P1 - P1') mod 640, y2 = (P2 - P2') mod 160 (' = the previous word)
//   y  = sgn ? -(y1 + y2 - y2') : (y1 + y2 - y2')      steps, positive when div_rt is after ref
// Timing: raw is registered on the rising edge of clk (ckl); y, sat and cal_steps are combinational
// from the registered words, valid half a reference cycle before the next ref rising edge, where the
// fine word is registered (this is the latency the loop gains assume: doc/notes/logic-loop-gains.md).
`timescale 1ps/1fs

module conrill_tdc_decode (
    input  logic               clk,        // ckl
    input  logic               rst_n,
    input  logic        [20:0] raw,        // {p2, c2, p1, c1, sgn}
    output logic signed [13:0] y,          // steps
    output logic               sat,        // stage 1 at the end of its linear range
    output logic        [9:0]  cal_steps   // stage-1 steps of the last word (cal mode: one ref period)
);
    localparam int SAT_STEPS = 124;        // stand-in: 1.5 ns at the behavioural 12 ps step, less one

    function automatic logic [3:0] ring_state(input logic [4:0] p);
        logic [4:0] j;
        logic [2:0] ones;
        j = p ^ 5'b01010;
        ones = 3'(j[0]) + 3'(j[1]) + 3'(j[2]) + 3'(j[3]) + 3'(j[4]);
        if (j[0])         ring_state = 4'(ones);          // states 1..5
        else if (j == 0)  ring_state = 4'd0;
        else              ring_state = 4'(10 - ones);     // states 6..9
    endfunction

    logic [20:0] raw_q;                  // word captured on ckl
    logic [9:0]  pos1_prev;              // P1 of the previous word, 0..639
    logic [7:0]  pos2_prev;              // P2 of the previous word, 0..159
    logic [7:0]  y2_prev;                // y2 of the previous word
    logic [9:0]  pos1, pos2w;            // positions of the captured word
    logic [7:0]  pos2;
    logic [10:0] d1;                     // P1 - P1' + 640
    logic [8:0]  d2;                     // P2 - P2' + 160
    logic [9:0]  y1;
    logic [7:0]  y2;
    logic signed [13:0] mag;

    function automatic logic [3:0] in_cycle(input logic [3:0] st);   // (state + 9) mod 10
        in_cycle = (st == 4'd0) ? 4'd9 : st - 4'd1;
    endfunction

    assign pos1  = 10'(raw_q[6:1]) * 10'd10 + 10'(in_cycle(ring_state(raw_q[11:7])));
    assign pos2w = 10'(raw_q[15:12]) * 10'd10 + 10'(in_cycle(ring_state(raw_q[20:16])));
    assign pos2  = pos2w[7:0];
    assign d1 = 11'(pos1) + 11'd640 - 11'(pos1_prev);
    assign d2 = 9'(pos2) + 9'd160 - 9'(pos2_prev);
    assign y1 = (d1 >= 11'd640) ? 10'(d1 - 11'd640) : 10'(d1);
    assign y2 = (d2 >= 9'd160) ? 8'(d2 - 9'd160) : 8'(d2);
    assign mag = 14'(y1) + 14'(y2) - 14'(y2_prev);
    assign y = raw_q[0] ? -mag : mag;
    assign sat = (y1 >= 10'(SAT_STEPS));
    assign cal_steps = y1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            raw_q <= '0; pos1_prev <= '0; pos2_prev <= '0; y2_prev <= '0;
        end else begin
            pos1_prev <= pos1;
            pos2_prev <= pos2;
            y2_prev   <= y2;
            raw_q     <= raw;
        end
    end
endmodule
