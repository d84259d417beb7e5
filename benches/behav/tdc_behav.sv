//------------------------------------------------------------------------------
// tdc_behav.sv  Behavioural 1-1 MASH converter for the behavioural loop
//------------------------------------------------------------------------------
// Front: pairs each ref rising edge with the div_rt rising edge nearest it. A div_rt edge in the second
// half of a reference cycle is "early" for the next ref edge (sgn = 1, interval = t_ref - t_div); else
// the interval is t_div - t_ref (sgn = 0). Both saturate at TSAT (linear range +-1.5 ns, right sign).
// Stage 1: a gated ring of step STEP1 runs for the interval: th1 += T/STEP1 (phase held between
// intervals, so its quantization error is first-order shaped). Its residue, the time from its last edge
// to stop, plus a constant C21 (delays C2 - C1 > 0), is stage 2's interval: th2 += (res + C21)/STEP2.
// Readout after Q = floor(th) steps: state = Q mod 10 on the five stage outputs ph0..ph4 of the
// inverting ring (ph_k = not n_k, as analog/tdc_gro.sp: a Johnson code with ph1 and ph3 inverted, see
// the stand-in decode), and c = the count of ph0 rising edges (state 0 -> 1), as analog/tdc_cnt.sp,
// free running mod 2^bits. Words appear at stop (or at ref + TSAT when saturated), before ckl captures them.
// Placeholders: STEP1 = STEP2 = 12 ps, C21 = 30 ps (the transistor converter's own figures replace them);
// +tdcstep=FS sets both steps at run time, in femtoseconds (a corner's fitted step).
`timescale 1ps/1fs

module tdc_behav #(
    parameter real STEP1 = 12.0,     // stage-1 step, ps
    parameter real STEP2 = 12.0,     // stage-2 step, ps
    parameter real C21   = 30.0,     // stage-2 interval offset, ps
    parameter real TSAT  = 1500.0,   // linear range, ps
    parameter real THALF = 2000.0    // half a reference period, ps: pairing window
) (
    input  logic        refc,        // ref
    input  logic        div_rt,      // retimed divider output
    output logic [20:0] raw          // {p2[4:0], c2[3:0], p1[4:0], c1[5:0], sgn}
);
    real th1 = 0.37, th2 = 0.61;     // ring phases in steps (arbitrary, fixed start)
    real step1 = STEP1, step2 = STEP2;
    initial begin : fitted_step
        int fs;
        if ($value$plusargs("tdcstep=%d", fs)) begin
            step1 = real'(fs) / 1000.0; step2 = step1;
        end
    end
    real t_ref = -1.0e9, t_div = -1.0e9;
    bit  armed = 0;                  // waiting for div_rt after a ref edge
    bit  early = 0;                  // a div_rt edge came in the second half of the cycle
    real t_last = 0.0;               // last interval, ps, signed (for the bench's trace)

    function automatic logic [4:0] stage_outputs(input int s);
        logic [4:0] j;
        if (s == 0)      j = 5'b00000;
        else if (s <= 5) j = 5'((1 << s) - 1);                  // 00001 .. 11111
        else             j = 5'b11111 & ~5'((1 << (s - 5)) - 1); // 11110 .. 10000
        return j ^ 5'b01010;
    endfunction

    task automatic convert(input real tint, input bit sgn);
        real t, res;
        longint p1, p2;
        t = (tint > TSAT) ? TSAT : tint;
        t_last = sgn ? -t : t;
        th1 = th1 + t / step1;
        p1  = longint'($floor(th1));
        res = (th1 - p1) * step1;                 // last stage-1 edge to stop
        th2 = th2 + (res + C21) / step2;
        p2  = longint'($floor(th2));
        // c counts rising edges of ph0, the step into state 1: c = floor((Q + 9) / 10) after Q steps
        raw = {stage_outputs(int'(p2 % 10)), 4'(((p2 + 9) / 10) % 16),
               stage_outputs(int'(p1 % 10)), 6'(((p1 + 9) / 10) % 64), sgn};
    endtask

    initial raw = '0;

    always @(posedge refc) begin
        t_ref = $realtime;
        if (early) begin                          // divider edge came first
            early = 0;
            convert(t_ref - t_div, 1'b1);
        end else begin
            armed = 1;
        end
    end

    always @(posedge refc) begin : timeout          // saturate "late" when no edge within TSAT
        #(TSAT);
        if (armed) begin                          // t_ref is still this edge's: the next is 4 ns on
            armed = 0;
            convert(TSAT, 1'b0);
        end
    end

    always @(posedge div_rt) begin
        t_div = $realtime;
        if (armed && (t_div - t_ref) <= TSAT) begin
            armed = 0;
            convert(t_div - t_ref, 1'b0);
        end else if ((t_div - t_ref) >= THALF) begin
            early = 1;                            // pairs with the next ref edge
        end
    end
endmodule
