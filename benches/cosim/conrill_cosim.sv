// conrill_cosim: the d_cosim wrapper of the logic (Icarus, simulation="ivlng"); a bench file.
//
// One input vector and one output vector, as d_cosim lists them (most significant bit first):
//   din[22:0]  = {rst_n, ckl, raw[20:0]}               raw = {p2[4:0], c2[3:0], p1[4:0], c1[5:0], sgn}
//   dq[9:0]    = q[9:0]                                 div_cnt; a second input port because ngspice's
//                                                       Icarus shim keeps at most 32 bits a port
//   dout[22:0] = {lock, out_en, cnt_en, tdc_cal, mmd_rst, r[4:0], fine[7:0], band[4:0]}
// So the d_cosim instance takes two brackets, all 33 inputs in the first (a third bracket is inout):
//   a1 [rst_n ckl p2_4..p2_0 c2_3..c2_0 p1_4..p1_0 c1_5..c1_0 sgn q9..q0]
//      [lock out_en cnt_en tdc_cal mmd_rst r4..r0 f7..f0 b4..b0] logic
// with .model logic d_cosim simulation="ivlng" delay=20e-12 sim_args=["<root>/build/cosim/conrill_cosim.vvp"
// "+band=.." ...]; keep delay above the deck's largest time step (doc/notes/logic-cosim-lost-edge.md).
// tests/cosim/wrapper_smoke.sp is a working example.
//
// Presets (the register block drives them in a later issue) come from plusargs, given in sim_args after
// the vvp file, so a transistor bench can start from the model's predicted state (review R11):
//   +band=  +fine=  +integ=  (codes)        +khat= (UI/step, Q0.16)     +kp= +ki= (LSB/UI, Q8.8)
//   +nint=  +frac= (2^-20)                  +phiset= (UI, Q4.16)
// Defaults: the 5.9375 GHz channel (N = 23.75) of the behavioural loop, 12 ps step, gains for
// K_DCO = 2 MHz/LSB (doc/notes/logic-loop-gains.md).
`timescale 1ps/1fs

module conrill_cosim (
    input  logic [22:0] din,
    input  logic [9:0]  dq,
    output logic [22:0] dout
);
    logic [4:0]  band_set  = 5'd16;
    logic [7:0]  fine_init = 8'd128;
    logic [7:0]  integ_init = 8'd128;
    logic [15:0] k_hat = 16'd4669;        // 12 ps * 5.9375 GHz = 0.07125 UI/step
    logic [15:0] kp = 16'd5120;           // 20.0 LSB/UI
    logic [15:0] ki = 16'd154;            // 0.60 LSB/UI
    logic [4:0]  n_int = 5'd23;
    logic [19:0] frac = 20'd786432;       // 0.75
    logic [19:0] phi_set = 20'd155648;    // 2.375 UI = 400 ps at 5.9375 GHz

    initial begin : presets
        int v;
        if ($value$plusargs("band=%d", v))   band_set   = 5'(v);
        if ($value$plusargs("fine=%d", v))   fine_init  = 8'(v);
        if ($value$plusargs("integ=%d", v))  integ_init = 8'(v);
        if ($value$plusargs("khat=%d", v))   k_hat      = 16'(v);
        if ($value$plusargs("kp=%d", v))     kp         = 16'(v);
        if ($value$plusargs("ki=%d", v))     ki         = 16'(v);
        if ($value$plusargs("nint=%d", v))   n_int      = 5'(v);
        if ($value$plusargs("frac=%d", v))   frac       = 20'(v);
        if ($value$plusargs("phiset=%d", v)) phi_set    = 20'(v);
        $display("conrill_cosim presets: band %0d fine %0d integ %0d khat %0d kp %0d ki %0d nint %0d frac %0d phiset %0d",
                 band_set, fine_init, integ_init, k_hat, kp, ki, n_int, frac, phi_set);
    end

    logic [4:0] band, r;
    logic [7:0] fine;
    logic       lock, out_en, cnt_en, tdc_cal, mmd_rst;
    logic signed [31:0] phi;

    conrill_core u_core (
        .ckl(din[21]), .rst_n(din[22]), .raw(din[20:0]), .q(dq),
        .band_set(band_set), .fine_init(fine_init), .integ_init(integ_init), .k_hat(k_hat),
        .kp(kp), .ki(ki), .n_int(n_int), .frac(frac), .phi_set(phi_set),
        .band(band), .fine(fine), .r(r), .mmd_rst(mmd_rst), .cnt_en(cnt_en), .tdc_cal(tdc_cal),
        .lock(lock), .out_en(out_en), .phi(phi));

    assign dout = {lock, out_en, cnt_en, tdc_cal, mmd_rst, r, fine, band};

    // +trace: cosim_trace.txt in the run folder, one line a ref rising edge (ckl falling), as the PI
    // uses it: time (ps), phi (UI), y (converter steps), sat, fine, lock
    int fd = 0;
    initial if ($test$plusargs("trace")) fd = $fopen("cosim_trace.txt", "w");
    always @(negedge din[21]) if (fd != 0)
        $fdisplay(fd, "%0.3f %0.6f %0d %0d %0d %0d", $realtime, $itor(phi) / 65536.0, u_core.y,
                  u_core.sat, fine, lock);
endmodule
