//------------------------------------------------------------------------------
// conrill_tdc_decode.sv  Decode of the converter's raw words
//------------------------------------------------------------------------------
// The 1-1 MASH gated-ring converter of analog/tdc.sp.
//
// raw = {p2[4:0], c2[3:0], p1[4:0], c1[5:0], sgn}, registered on posedge clk (clk = ckl, ref falling).
//   sgn     1 when div_rt came before ref in this window (the front's sign latch)
//   c1      free-running count of ring-1 periods (rising p1[0]), modulo 64, never reset
//   p1, p2  the five state bits of ring 1 and ring 2 (pk = ring node k through two inverters), held
//           between windows; the decode reads n = ~p, the ring five steps on, so its state index counts
//           from the rising p1[0] that clocks c1
//   c2      not used: stage 2's window is shorter than one ring period, so its state alone places it
//
// A 5-stage inverting ring has 10 states. With n = ~p, exactly one stage j is waiting to switch
// (n[j] == n[j-1]); the node that switched last is j-1, and n[0] tells the first half period from the
// second. State index s = ((j + 4) mod 5) + 5 * n[0], 0..9, counted from the edge that clocks c1, so
// the ring's position in steps (one step = one ring edge) is
//   P1 = 10 * c1 + s1        modulo 640
//   y1 = P1[n] - P1[n-1]     modulo 640: stage-1 steps in window n (its length, whatever its sign)
//   y2 = s2[n] - s2[n-1]     modulo 10: stage-2 steps in window n (the residue plus C2 - C1)
//   y  = +-(y1 + y2[n] - y2[n-1])   SECOND_ORDER = 1, the MASH: stage 1's error is cancelled by stage
//                                   2's first difference, leaving -(1 - z^-1)^2 times stage 2's error
//   y  = +-y1                       SECOND_ORDER = 0 (default): stage 1 alone, first-order shaped; the
//                                   residue path does not yet measure stage 1's error, and adding its
//                                   y2 makes the word worse (doc/notes/tdc-residue.md)
//                                   y is negative when sgn (divider early), in converter steps
//   y1 is formed from its parts, each a short difference against the previous window's registered
//   count and state, with no borrow between them:
//     cnt   = c1[n] - c1[n-1] modulo 64, or 64 when that is 0 and ds < 0 (y1 wraps)
//     st    = ds = s1[n] - s1[n-1]            (-9..9; plus y2[n] - y2[n-1] when SECOND_ORDER)
//     y1    = 10 cnt + ds,  y = +-(10 y_cnt + y_st), y_cnt = cnt, y_st = st, y_neg = sgn: the consumers
//             multiply the parts, not y
//   cal_steps = P1[n] - P1[n-2]  modulo 640: in cal mode stage 1 runs one whole reference period every
//                                other period, so this is the steps in one reference period (on the
//                                captures that follow a cal window, and on the others too unless a
//                                capture met the counter rippling; the sequencer takes two equal ones)
//   sat     = y1 >= SAT_STEPS    the window is beyond the linear range (about 1.5 ns; the front closes
//                                every window by 2 ns after ref rising)
// Synthesisable; the count's difference is modulo 64, the state's and the parts' sums signed.
`timescale 1ps/1fs

module conrill_tdc_decode #(
    parameter int SAT_STEPS = 150,         // 1.5 ns at the tt step (10 ps); the core may set 3/8 of cal
    parameter bit SECOND_ORDER = 1'b0      // 1: add stage 2's first difference (the MASH)
) (
    input  logic               clk,        // ckl
    input  logic               rst_n,      // asynchronous reset, active low
    input  logic        [20:0] raw,        // {p2, c2, p1, c1, sgn}
    output logic signed [10:0] y,          // converter output in steps, + when div_rt is after ref
    output logic        [6:0]  y_cnt,      // y = +-(10 y_cnt + y_st)
    output logic signed [5:0]  y_st,
    output logic               y_neg,      // the window's sign
    output logic signed [10:0] y_mag,      // 10 y_cnt + y_st
    output logic        [9:0]  y_abs,      // |y|
    output logic               sat,        // window beyond the linear range
    output logic        [9:0]  cal_steps   // stage-1 steps over the last two windows (cal mode)
);
    // ring state index 0..9 from the five state bits
    function automatic logic [3:0] ring_state(input logic [4:0] p);
        logic [4:0] n;
        logic [2:0] j;
        n = ~p;                                            // ring nodes
        j = 3'd0;                                          // waiting stage: n[j] == n[j-1]
        if      (n[0] == n[4]) j = 3'd0;
        else if (n[1] == n[0]) j = 3'd1;
        else if (n[2] == n[1]) j = 3'd2;
        else if (n[3] == n[2]) j = 3'd3;
        else                   j = 3'd4;                   // n[4] == n[3] (the only case left)
        ring_state = ((j == 3'd0) ? 4'd4 : {1'b0, j} - 4'd1) + (n[0] ? 4'd5 : 4'd0);
    endfunction

    // difference of two positions modulo m (a, b < m)
    function automatic logic [9:0] mod_diff(input logic [9:0] a, input logic [9:0] b,
                                            input logic [9:0] m);
        mod_diff = (a >= b) ? (a - b) : (a + m - b);
    endfunction

    logic [20:0] r;                                        // raw, registered on ckl
    logic [3:0]  c2_unused;                                // raw's c2 field: not used (see above)
    logic [5:0]  y2w_unused;                               // y2 < 10 always: top bits are zero
    logic [9:0]  p1_pos, p1_d1, p1_d2;                     // stage-1 position now, 1 and 2 windows back
    logic [5:0]  c1n_d1;                                   // ~c1, 1 window back
    logic [3:0]  s1, s1_d1;                                // stage-1 state now, 1 window back
    logic signed [4:0] ds;                                 // s1 - s1_d1
    logic [3:0]  s2, s2_d1;                                // stage-2 state now, 1 window back
    logic [3:0]  y2_d1;                                    // stage-2 steps, 1 window back
    logic [5:0]  dc;                                       // count difference, modulo 64
    logic [6:0]  cnt;
    logic signed [5:0] st;                                 // state steps, with stage 2's when MASH
    logic [9:0]  y1;
    logic [9:0]  y2w;                                      // y2 at the width of mod_diff
    logic [3:0]  y2;
    logic signed [10:0] mag;               // below 650 steps

    assign s1     = ring_state(r[11:7]);
    assign p1_pos = 10'd10 * {4'd0, r[6:1]} + {6'd0, s1};                    // P1 = 10 c1 + s1
    assign s2     = ring_state(r[20:16]);
    assign y2w    = mod_diff({6'd0, s2}, {6'd0, s2_d1}, 10'd10);              // y2, modulo 10
    assign y2     = y2w[3:0];
    assign c2_unused  = r[15:12];
    assign y2w_unused = y2w[9:4];

    // parts of y1: the count's difference from registers alone, the state's beside it
    assign dc    = r[6:1] + c1n_d1 + 6'd1;                                    // c1 - c1_d1
    assign ds    = $signed({1'b0, s1}) - $signed({1'b0, s1_d1});
    assign cnt   = {(dc == '0) && ds[4], dc};                                 // 64: y1 wraps
    assign st    = SECOND_ORDER ? 6'(ds) + $signed({2'd0, y2}) - $signed({2'd0, y2_d1}) : 6'(ds);
    assign y_cnt = cnt;
    assign y_st  = st;
    assign y_neg = r[0];
    assign y_mag = mag;
    assign y1    = 10'($signed(11'd10 * {4'd0, cnt}) + 11'(ds));              // y1, modulo 640
    assign mag   = $signed(11'd10 * {4'd0, cnt}) + 11'(st);
    assign y_abs = SECOND_ORDER ? 10'((mag < 0) ? -mag : mag) : y1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            r <= '0; p1_d1 <= '0; p1_d2 <= '0; c1n_d1 <= '1; s1_d1 <= '0; s2_d1 <= '0; y2_d1 <= '0;
        end else begin
            r      <= raw;                                 // capture the words on ckl
            p1_d1  <= p1_pos;                              // then step the history (values of r)
            p1_d2  <= p1_d1;
            c1n_d1 <= ~r[6:1];
            s1_d1  <= s1;
            s2_d1  <= s2;
            y2_d1  <= y2;
        end
    end

    // outputs follow the registered raw word combinationally: valid one ckl after the capture
    assign y         = r[0] ? -mag : mag;                                     // sign of the window
    assign sat       = (y1 >= 10'(SAT_STEPS));
    assign cal_steps = mod_diff(p1_pos, p1_d2, 10'd640);
endmodule
