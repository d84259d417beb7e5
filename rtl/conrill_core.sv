//------------------------------------------------------------------------------
// conrill_core.sv  Logic top of the ADPLL
//------------------------------------------------------------------------------
`timescale 1ps/1fs

module conrill_core #(
    parameter bit AUTO_START = 1'b1              // 0: wait for the first commit after reset
) (
    input  logic               ckl,              // ref inverted
    input  logic               rst_n,
    input  logic        [4:0]  addr,
    input  logic        [31:0] wdata,
    input  logic               we,
    output logic        [31:0] rdata,
    input  logic        [20:0] raw,              // {p2, c2, p1, c1, sgn}
    input  logic        [9:0]  q,                // div_cnt
    input  logic               div_rt,
    output logic        [4:0]  r,
    output logic               mmd_rst,
    output logic               cnt_en,
    output logic        [4:0]  band,
    output logic        [7:0]  fine,
    output logic        [2:0]  trim,             // DCO range trim, t2..t0
    output logic               tdc_cal,
    output logic               out_en,
    output logic               lock,
    output logic               lol,              // sticky loss of lock or reference
    output logic               dco_rel,          // DCO bias filter released (registered)
    output logic signed [31:0] phi               // UI, Q.16
);
    // ---- registers -----------------------------------------------------------------------------
    logic [4:0]  n_int, pre_band;
    logic [19:0] frac;
    logic        commit, relock_en, preset, preset_cal;
    logic [7:0]  pre_fine, pre_integ;
    logic [2:0]  pre_trim;
    logic        pre_trim_en;
    logic [15:0] pre_khat, kp, phi_set_fr, kdco_nom, k_hat, g_dco;
    logic [7:0]  pre_bstep, bstep;
    logic        lost;                           // reference monitor, div_rt domain
    logic        set_lol, set_ref_lost, set_cal_fail, set_acq_fail;
    logic [3:0]  state;
    logic [2:0]  why;
    logic signed [24:0] integ;

    conrill_regs u_regs (
        .ckl(ckl), .rst_n(rst_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .n_int(n_int), .frac(frac), .commit(commit), .relock_en(relock_en), .preset(preset),
        .preset_cal(preset_cal), .pre_band(pre_band), .pre_fine(pre_fine), .pre_integ(pre_integ),
        .pre_trim(pre_trim), .pre_trim_en(pre_trim_en), .pre_khat(pre_khat), .kp(kp),
        .phi_set_fr(phi_set_fr), .kdco_nom(kdco_nom), .pre_bstep(pre_bstep), .ref_lost_now(lost),
        .bstep(bstep), .lock(lock), .out_en(out_en), .set_lol(set_lol), .set_ref_lost(set_ref_lost),
        .set_cal_fail(set_cal_fail), .set_acq_fail(set_acq_fail), .state(state), .why(why), .k_hat(k_hat),
        .g_dco(g_dco), .band(band), .fine(fine), .trim(trim), .phi(phi), .integ(integ), .lol_any(lol));

    logic [24:0] n_q20;
    assign n_q20 = {n_int, frac};

    // ---- converter decode ----------------------------------------------------------------------
    logic signed [10:0] y;
    logic        [6:0]  y_cnt;               // y = +-(10 y_cnt + y_st)
    logic signed [5:0]  y_st;
    logic               y_neg;
    logic signed [10:0] y_mag;
    logic        [9:0]  y_abs;
    logic               sat, sat_fixed_unused;
    logic        [9:0]  cal_steps, sat_lim;

    conrill_tdc_decode u_dec (.clk(ckl), .rst_n(rst_n), .raw(raw), .y(y), .y_cnt(y_cnt), .y_st(y_st),
                              .y_neg(y_neg), .y_mag(y_mag), .y_abs(y_abs), .sat(sat_fixed_unused),
                              .cal_steps(cal_steps));

    // The range is judged against the measured step (sat_lim, 3/8 of the cal count), not the decode's
    // fixed 150 steps, which at ff_cold's 6.8 ps closed it at 1.0 ns and failed K_DCO ramps.
    assign sat = y_abs >= sat_lim;

    // ---- sequencer -----------------------------------------------------------------------------
    logic band_start, band_abort, band_done, band_from_search, band_busy;
    logic signed [19:0] band_err;
    logic [15:0] band_step_q8;
    logic [4:0]  band_search;
    logic        band_hold, band_up, band_dn;
    logic signed [8:0] jump;
    logic        good, lock_flag, lol_pulse, lost_ckl, ref_ack, mon_arm;
    logic        mash_en, closed, pi_freeze, acq_gear, shift, skip, k_load, k_reload, lms_en, lock_en;
    logic [7:0]  fine_open, integ_open;
    logic [15:0] k_value;
    logic        gain_ok;
    logic signed [16:0] phi_q10;         // UI, Q.10, clamped to +-64 UI
    logic signed [16:0] phi_lk;          // phi_q10 one cycle later
    logic signed [16:0] phi_go;          // K_DCO legs' starting phase, UI, Q.10

    conrill_seq #(.AUTO_START(AUTO_START)) u_seq (
        .ckl(ckl), .rst_n(rst_n), .commit(commit), .preset(preset), .preset_cal(preset_cal),
        .relock_en(relock_en), .pre_band(pre_band), .pre_fine(pre_fine), .pre_integ(pre_integ),
        .pre_khat(pre_khat), .pre_bstep(pre_bstep), .n_q20(n_q20), .n_integer(frac == '0), .kdco_nom(kdco_nom),
        .band_start(band_start), .band_abort(band_abort), .band_done(band_done), .band_err(band_err),
        .band_from_search(band_from_search), .band_step_q8(band_step_q8), .band(band),
        .integ_lsb(integ[23:16]), .band_hold(band_hold), .band_up(band_up), .band_dn(band_dn),
        .jump(jump), .cal_steps(cal_steps), .sat(sat), .phi(phi_q10), .phi_r(phi_lk), .phi_go(phi_go),
        .fine(fine), .good(good), .lock_flag(lock_flag), .lol(lol_pulse), .ref_lost(lost_ckl),
        .ref_lost_now(lost), .ref_ack(ref_ack), .mon_arm(mon_arm), .mmd_rst(mmd_rst),
        .mash_en(mash_en), .tdc_cal(tdc_cal), .gain_ok(gain_ok), .closed(closed), .pi_freeze(pi_freeze),
        .acq_gear(acq_gear), .shift(shift), .skip(skip), .fine_open(fine_open),
        .integ_open(integ_open), .k_load(k_load), .k_reload(k_reload), .k_value(k_value),
        .g_dco(g_dco), .lms_en(lms_en), .lock_en(lock_en), .lock(lock), .bstep(bstep), .out_en(out_en),
        .dco_rel(dco_rel), .sat_lim(sat_lim), .set_lol(set_lol), .set_ref_lost(set_ref_lost),
        .set_cal_fail(set_cal_fail), .set_acq_fail(set_acq_fail), .why(why), .state(state));

    // ---- range trim and band search -------------------------------------------------------------
    // A search start picks the trim unless PRE_TRIM.EN; a preset start takes PRE_TRIM.VALUE.
    conrill_band u_band (.ckl(ckl), .rst_n(rst_n), .start(band_start), .abort(band_abort),
                         .n_q20(n_q20), .q(q), .pick(!pre_trim_en), .pre_trim(pre_trim),
                         .load_trim(commit && preset), .trim(trim), .band(band_search), .cnt_en(cnt_en),
                         .busy(band_busy), .done(band_done), .err_q8(band_err), .step_q8(band_step_q8));

    // with the fine word, so a re-centring step moves both at once
    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n)                        band <= 5'd16;
        else if (!band_hold)               band <= band_from_search ? band_search : pre_band;
        else if (band_up && band != 5'd31) band <= band + 5'd1;
        else if (band_dn && band != 5'd0)  band <= band - 5'd1;
    end

    // ---- MASH, and eps_acc two cycles late -----------------------------------------------------
    // A ratio registered on ckl k shapes divider edge k+2.
    logic signed [20:0] eps_acc;
    logic signed [15:0] eps_d1, eps_d2;          // UI, Q.14

    conrill_mash u_mash (.clk(ckl), .rst_n(rst_n), .en(mash_en), .n_int(n_int), .frac(frac), .r(r),
                         .eps_acc(eps_acc));

    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n) begin
            eps_d1 <= '0; eps_d2 <= '0;
        end else if (!mash_en) begin
            eps_d1 <= '0; eps_d2 <= '0;
        end else begin
            eps_d1 <= 16'(eps_acc >>> 6);
            eps_d2 <= eps_d1;
        end
    end

    // ---- slow products: the serial gain unit -----------------------------------------------------
    logic [23:0] phi_set;                        // UI, Q5.19
    logic [18:0] k_pg;                           // Kp g_dco, fine LSB per UI, Q7.12
    logic [15:0] gain;                           // k_hat Kp g_dco, fine LSB per step, Q4.12
    logic [23:0] k_phi;                          // Kp g_dco phi_set, fine LSB, Q.12
    logic [15:0] g_prev;
    logic [13:0] k_hat14;

    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n) g_prev <= 16'd4096;
        else        g_prev <= g_dco;
    end

    conrill_gain u_gain (.ckl(ckl), .rst_n(rst_n), .restart(commit || k_load || k_reload || g_dco != g_prev),
                         .n_q20(n_q20), .phi_set_fr(phi_set_fr), .kp(kp), .g_dco(g_dco), .k_hat(k_hat14),
                         .phi_set(phi_set), .k(k_pg), .gain(gain), .k_phi(k_phi), .ok(gain_ok));

    // ---- K_DCO legs' start: phi at the divider edge 0.125 ns (T_ref / 32) before ref ------------------
    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n) phi_go <= '0;
        else        phi_go <= -$signed({1'b0, 16'({1'b0, phi_set[23:9]} + {6'd0, n_q20[24:15]})});
    end

    // ---- phase error, on a branch beside the fine word's path -----------------------------------
    // k_hat y = kx |y| + (y < 0 ? |y| : 0), kx = k_hat or its complement: y's negation off the path
    logic signed [13:0] kx;
    logic signed [24:0] phi_q14;

    assign kx      = y_neg ? ~$signed({2'b0, k_hat14[13:2]}) : $signed({2'b0, k_hat14[13:2]});
    assign phi_q14 = 25'(kx) * 25'(y_mag) + (y_neg ? 25'(y_mag) : 25'sd0) - 25'(eps_d2)
                   - $signed({1'b0, phi_set[23:5]});
    assign phi     = 32'(phi_q14) <<< 2;
    assign phi_q10 = (!phi_q14[24] && phi_q14[23:20] != '0) ? 17'sd65535  :      // above 2^20 - 1
                     ( phi_q14[24] && phi_q14[23:20] != '1) ? -17'sd65536 :      // below -2^20
                     17'(phi_q14 >>> 4);

    // ---- LMS -----------------------------------------------------------------------------------
    logic phi_big;
    logic signed [10:0] phi_lms;
    logic [13:0] k_value14;
    // |phi_q10| > 512 read before the clamp and the shift: the clamp's bounds lie beyond
    assign phi_big   = (phi_q14 > 25'sd8207) || (phi_q14 < -25'sd8192);
    assign phi_lms   = phi_big ? '0 : 11'(phi_q10);
    assign k_value14 = (k_value > 16'd16383) ? 14'h3FFF : k_value[13:0];

    // phi and eps registered into the update: k_hat*y and phi*eps in one period missed setup by 1.0 ns at
    // the slow library (doc/notes/flow-ci.md); the update is one cycle later, which the LMS does not feel
    logic signed [10:0] phi_lms_r;
    logic signed [5:0]  eps_lms_r;
    logic               freeze_r;

    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n) begin
            phi_lms_r <= '0; eps_lms_r <= '0; freeze_r <= 1'b1;
        end else begin
            phi_lms_r <= phi_lms; eps_lms_r <= 6'(eps_d2 >>> 10); freeze_r <= phi_big || sat || skip;
        end
    end

    conrill_lms u_lms (.ckl(ckl), .rst_n(rst_n), .load(k_load), .reload(k_reload), .k_load(k_value14),
                       .en(lms_en), .freeze(freeze_r), .phi(phi_lms_r), .eps(eps_lms_r), .k_hat(k_hat14));
    assign k_hat = {2'd0, k_hat14};

    // ---- loop filter ---------------------------------------------------------------------------
    // Integrator held while the converter saturates, and while |phi| > 0.5 UI only during the first
    // pull-in (at most 32 cycles): a hold on |phi| > 0.5 UI at all times deadlocks a start or a supply
    // step that the proportional path alone cannot pull within 0.5 UI.
    localparam logic [4:0] ACQ_MAX = 5'd31;
    logic        hold, pull_in;
    logic [4:0]  pull_cnt;
    logic signed [24:0] k_eps;                   // Kp g_dco eps, Q.16
    logic signed [23:0] off;                     // Kp g_dco (eps + phi_set), fine LSB, Q.10
    logic [20:0] integ_q13;

    assign hold = sat || (pull_in && phi_big);

    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n) begin
            pull_in <= 1'b1; pull_cnt <= '0;
        end else if (!closed) begin
            pull_in <= 1'b1; pull_cnt <= '0;
        end else if (pull_in) begin
            pull_cnt <= pull_cnt + 5'd1;
            if (!phi_big || pull_cnt == ACQ_MAX) pull_in <= 1'b0;
        end
    end

    // eps one cycle ahead, so the sum is registered with the eps_d2 it goes with
    assign k_eps = $signed({1'b0, k_pg[18:7]}) * 13'(eps_d1 >>> 3);
    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n)        off <= '0;
        else if (!mash_en) off <= $signed({2'b0, k_phi[23:2]});
        else               off <= 24'(k_eps >>> 6) + $signed({2'b0, k_phi[23:2]});
    end

    conrill_pi u_pi (.ckl(ckl), .rst_n(rst_n), .en(closed), .hold(hold), .freeze(pi_freeze),
                     .shift(shift), .gear(acq_gear), .jump(jump), .y_cnt(y_cnt), .y_st(y_st),
                     .y_neg(y_neg), .gain(gain), .off(off), .fine_init(fine_open),
                     .integ_init(integ_open), .fine(fine), .integ(integ_q13));
    assign integ = {1'b0, integ_q13, 3'd0};

    // ---- lock and loss of lock -----------------------------------------------------------------
    // phi registered into the detector: k_hat*y, its clamp, the window sums and the compare in one period
    // left +0.02 ns at the slow library (mapped netlist); the flags come one cycle later
    logic               skip_lk, en_lk;

    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n) begin
            phi_lk <= '0; skip_lk <= 1'b0; en_lk <= 1'b0;
        end else begin
            phi_lk <= phi_q10; skip_lk <= skip; en_lk <= lock_en;
        end
    end

    conrill_lock u_lock (.clk(ckl), .rst_n(rst_n), .en(en_lk), .skip(skip_lk), .phi(phi_lk), .fine(fine),
                         .good(good), .lock(lock_flag), .lol(lol_pulse));

    // ---- reference monitor ---------------------------------------------------------------------
    conrill_refmon u_refmon (.ckl(ckl), .div_rt(div_rt), .rst_n(rst_n), .arm(mon_arm), .lost(lost),
                             .lost_ckl(lost_ckl), .ack(ref_ack));
endmodule
