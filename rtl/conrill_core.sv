// conrill_core: logic top of the first closed loop (architecture, "Logic" and "Loop").
//
//   decode:  y   = +-(y1 + (1 - z^-1) y2)                     converter steps   (conrill_tdc_decode)
//   phase:   phi = k_hat*y - eps_acc(z^-2) - phi_set          UI, Q.16
//   filter:  fine = PI(phi), registered on the ref rising edge (conrill_pi)
//   ratio:   r from the MASH 1-1 on N = n_int + frac/2^20      (conrill_mash)
//   lock:    16-cycle mean of phi below 0.1 UI for 32 cycles   (conrill_lock); out_en = lock
//
// Clocking (architecture, "Frequency plan and timing"): ckl = ref inverted. Converter words and the
// ratio are registered on the rising edge of ckl; the fine word on its falling edge (the next ref
// rising edge, 0.9 reference cycles after the divider edge it answers). A ratio registered on ckl k
// shapes divider edge k+2, so eps_acc is taken two ckl cycles late.
//
// Start-up of this first cut (band search, frequency lock, converter cal and LMS come later; their
// results arrive as presets on ports): reset holds the MMD (mmd_rst = 1), band = band_set, fine =
// fine_init. HOLD_CYCLES ckl cycles after reset the MMD is released (it starts on the first DCO edge
// after the next ref edge) on the same ckl edge as the MASH's first step, with the MASH and the eps_acc
// pipeline cleared; two ckl cycles later the first divider edge's word is in and the PI closes
// (integrator = integ_init). The integrator is frozen while the converter saturates (review R1), and
// for |phi| > 0.5 UI only during the first pull-in (at most 32 cycles): a freeze on |phi| > 0.5 UI at
// all times deadlocks any start more than 0.5 UI * Kp * K_DCO (20 MHz) off frequency, the proportional
// path holding phi near 0.7 UI for ever (doc/notes/logic-integrator-freeze.md).
`timescale 1ps/1fs

module conrill_core #(
    parameter int unsigned HOLD_CYCLES = 4           // ckl cycles from reset release to MMD release
) (
    input  logic               ckl,          // logic clock = ref inverted
    input  logic               rst_n,        // asynchronous reset, active low
    input  logic        [20:0] raw,          // converter word {p2, c2, p1, c1, sgn}
    input  logic        [9:0]  q,            // div_cnt (band search, later issue; unused here)
    input  logic        [4:0]  band_set,     // DCO band preset
    input  logic        [7:0]  fine_init,    // fine word while the loop is open
    input  logic        [7:0]  integ_init,   // integrator at loop close, fine LSB
    input  logic        [15:0] k_hat,        // converter gain, UI per step, Q0.16 (T_step/T_DCO)
    input  logic        [15:0] kp,           // proportional gain, fine LSB per UI, Q8.8
    input  logic        [15:0] ki,           // integral gain, fine LSB per UI, Q8.8
    input  logic        [4:0]  n_int,        // integer part of N, 16..24
    input  logic        [19:0] frac,         // fractional part of N, 2^-20
    input  logic        [19:0] phi_set,      // target interval ref -> div_rt, UI, Q4.16
    output logic        [4:0]  band,         // DCO band
    output logic        [7:0]  fine,         // DCO fine word
    output logic        [4:0]  r,            // divider ratio
    output logic               mmd_rst,      // 1 holds the MMD
    output logic               cnt_en,       // div_cnt gate (band search, later): 0
    output logic               tdc_cal,      // converter cal mode (later): 0
    output logic               lock,         // lock flag
    output logic               out_en,       // output buffer enable = lock
    output logic signed [31:0] phi           // phase error, UI, Q.16 (status and benches)
);
    // ---- sequencer: hold, release, close ------------------------------------------------------
    logic [3:0] seq_cnt;     // cycles since reset release, saturating
    logic       running;     // MMD released, MASH stepping
    logic       closed;      // loop closed (PI and lock judge enabled)
    logic       release_now; // this ckl edge releases the MMD and steps the MASH for the first time
    logic [1:0] close_cnt;   // ckl edges since release

    assign release_now = !running && (seq_cnt == 4'(HOLD_CYCLES - 1));

    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n) begin
            seq_cnt <= '0; running <= 1'b0; closed <= 1'b0; close_cnt <= '0;
            mmd_rst <= 1'b1; band <= 5'd16;
        end else begin
            band <= band_set;
            if (!running) begin
                seq_cnt <= seq_cnt + 4'd1;
                if (release_now) begin
                    running <= 1'b1;
                    mmd_rst <= 1'b0;      // MMD starts on the first DCO edge after the next ref edge
                end
            end else if (!closed) begin
                close_cnt <= close_cnt + 2'd1;
                if (close_cnt == 2'd1) closed <= 1'b1;   // word of the first divider edge is in
            end
        end
    end

    assign cnt_en  = 1'b0;
    assign tdc_cal = 1'b0;

    // ---- converter decode -----------------------------------------------------------------------
    logic signed [13:0] y;          // converter steps, positive when div_rt is after ref
    logic               sat;        // converter saturated
    logic        [9:0]  cal_steps;  // cal-mode count (later issue)

    conrill_tdc_decode u_dec (.clk(ckl), .rst_n(rst_n), .raw(raw), .y(y), .sat(sat), .cal_steps(cal_steps));

    // ---- MASH and eps_acc two cycles late ------------------------------------------------------
    logic signed [20:0] eps_acc, eps_d1, eps_d2;   // 2^-20 UI

    conrill_mash u_mash (.clk(ckl), .rst_n(rst_n), .en(running || release_now), .n_int(n_int),
                         .frac(frac), .r(r), .eps_acc(eps_acc));

    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n) begin
            eps_d1 <= '0; eps_d2 <= '0;
        end else if (!(running || release_now)) begin
            eps_d1 <= '0; eps_d2 <= '0;            // pipeline cleared with the MASH
        end else begin
            eps_d1 <= eps_acc;                     // eps of the ratio registered one edge ago
            eps_d2 <= eps_d1;                      // ... two edges ago: shapes the word now captured
        end
    end

    // ---- phase error ----------------------------------------------------------------------------
    logic signed [31:0] ky;      // k_hat*y, UI, Q.16
    logic signed [31:0] eps16;   // eps_acc(z^-2), UI, Q.16 (rounded from 2^-20)

    assign ky    = 32'(y) * $signed({16'd0, k_hat});
    assign eps16 = (32'(eps_d2) + 32'sd8) >>> 4;
    assign phi   = ky - eps16 - $signed({12'd0, phi_set});

    // ---- loop filter ----------------------------------------------------------------------------
    // Integrator hold: while the converter saturates (R1), and during the first pull-in after the loop
    // closes while |phi| > 0.5 UI, for at most ACQ_MAX cycles: the proportional path alone takes out
    // the start's phase error (about phi_set) without winding the integrator up, and a start too far
    // off frequency for proportional pull-in (> 0.5 UI * Kp * K_DCO) cannot deadlock there.
    localparam logic signed [31:0] PHI_FREEZE = 32'sd32768;   // 0.5 UI, Q.16
    localparam logic [4:0]         ACQ_MAX    = 5'd31;        // cycles
    logic               hold, acq, phi_big;
    logic        [4:0]  acq_cnt;
    logic signed [24:0] integ;

    assign phi_big = (phi > PHI_FREEZE) || (phi < -PHI_FREEZE);
    assign hold    = sat || (acq && phi_big);

    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n) begin
            acq <= 1'b1; acq_cnt <= '0;
        end else if (!closed) begin
            acq <= 1'b1; acq_cnt <= '0;
        end else if (acq) begin
            acq_cnt <= acq_cnt + 5'd1;
            if (!phi_big || acq_cnt == ACQ_MAX) acq <= 1'b0;       // first entry within 0.5 UI, or timeout
        end
    end

    conrill_pi u_pi (.ckl(ckl), .rst_n(rst_n), .en(closed), .hold(hold), .phi(phi), .kp(kp), .ki(ki),
                     .fine_init(fine_init), .integ_init(integ_init), .fine(fine), .integ(integ));

    // ---- lock -----------------------------------------------------------------------------------
    logic signed [31:0] mean16;

    conrill_lock u_lock (.clk(ckl), .rst_n(rst_n), .en(closed), .phi(phi), .lock(lock), .mean16(mean16));

    assign out_en = lock;
endmodule
