//------------------------------------------------------------------------------
// loop_behav_top.sv  Behavioural divider, converter and logic wrapper
//------------------------------------------------------------------------------
// ngspice's Icarus shim runs one Verilog simulation a process, so the behavioural divider and converter
// share this one with the logic wrapper: the wrapper conrill_cosim is instantiated with the same
// vectors the transistor deck gives it. The DCO (and the reference) stay in the deck.
//   din[2:0]   = {rst_n, ref, ckv}
//   dout[16:0] = {lock, out_en, mmd_rst, div_rt, fine[7:0], band[4:0]}
// +pstep=PS +pstepcyc=K: a reference phase step for the loop's step response (bench only): from the
// K-th ref rising edge on, the converter sees ref PS picoseconds later (the divider and the logic clock
// keep the undelayed ref; a shift of tens of ps leaves their timing unchanged).
// +trace writes loop_trace.txt in the run folder, one line a ref rising edge: time (ps), phi (UI),
// y (steps), eps_acc(z^-2) (UI), fine, lock,
// closed, the converter's last interval (ps, signed), r, DCO gaps seen by the divider (lost edges). (A file name can't ride in a plusarg: ngspice
// reads "=" followed by a path inside sim_args as an expression.)
`timescale 1ps/1fs

module loop_behav_top (
    input  logic [2:0]  din,
    output logic [16:0] dout
);
    logic        rst_n, refc, ckv, ckl;
    logic [20:0] raw;
    logic [9:0]  q;
    logic [25:0] ldout;
    logic        div_rt;

    assign rst_n = din[2];
    assign refc  = din[1];
    assign ckv   = din[0];
    assign ckl   = ~refc;                      // logic clock = ref inverted

    // ldout = {trim[2:0], lock, out_en, cnt_en, tdc_cal, mmd_rst, r[4:0], fine[7:0], band[4:0]}; the
    // behavioural DCO takes the trim as a parameter (benches/behav/dco_behav.sp), so trim stays here
    // reference phase step seen by the converter
    int  pstep_ps = 0, pstep_cyc = -1, nref = 0;
    real dly = 0.0;
    logic ref_tdc = 1'b0;
    initial begin
        if (!$value$plusargs("pstep=%d", pstep_ps)) pstep_ps = 0;
        if (!$value$plusargs("pstepcyc=%d", pstep_cyc)) pstep_cyc = -1;
    end
    always @(posedge refc) begin
        nref = nref + 1;
        if (pstep_cyc >= 0 && nref == pstep_cyc) dly = real'(pstep_ps);
    end
    always @(refc) ref_tdc <= #(dly) refc;

    div_behav u_div (.ckv(ckv), .refc(refc), .r(ldout[17:13]), .mmd_rst(ldout[18]), .cnt_en(ldout[20]),
                     .div_rt(div_rt), .q(q));
    tdc_behav u_tdc (.refc(ref_tdc), .div_rt(div_rt), .raw(raw));
    conrill_cosim u_logic (.din({rst_n, ckl, raw}), .dq(q), .ddiv(div_rt), .dout(ldout));

    assign dout = {ldout[22], ldout[21], ldout[18], div_rt, ldout[12:0]};

    // ---- trace ----------------------------------------------------------------------------------
    int  fd = 0;
    initial if ($test$plusargs("trace")) fd = $fopen("loop_trace.txt", "w");

    always @(negedge ckl) if (fd != 0)         // ref rising: phi as the PI uses it
        $fdisplay(fd, "%0.3f %0.6f %0d %0.6f %0d %0d %0d %0.3f %0d %0d", $realtime,
                  $itor(u_logic.u_core.phi) / 65536.0, u_logic.u_core.y,
                  $itor(u_logic.u_core.eps_d2) / 16384.0, ldout[12:5], ldout[22], u_logic.u_core.closed,
                  u_tdc.t_last, ldout[17:13], u_div.dco_gaps);
endmodule
