//------------------------------------------------------------------------------
// conrill_seq.sv  Start-up, calibration, lock and fault sequencer
//------------------------------------------------------------------------------
// dco_rel releases the DCO's bias filter from its fast-start bypass. It is low from reset and through
// every band search (IDLE, BAND, also one restarted by a commit or a relock), high from the edge that
// ends the search (or from a preset start's commit) through FEST, CAL, the K_DCO legs, acquisition and
// tracking, and never high before 128 ckl cycles of bypass since reset (the filter's precharge, 512 ns):
// a preset start right after reset releases on the 128th edge, and the sequence does not wait for it.
`timescale 1ps/1fs

module conrill_seq #(
    parameter bit AUTO_START = 1'b1                  // start on the reset channel without a commit
) (
    input  logic               ckl,
    input  logic               rst_n,

    // register block
    input  logic               commit,
    input  logic               preset,
    input  logic               preset_cal,
    input  logic               relock_en,
    input  logic        [4:0]  pre_band,
    input  logic        [7:0]  pre_fine,
    input  logic        [7:0]  pre_integ,
    input  logic        [15:0] pre_khat,
    input  logic        [7:0]  pre_bstep,          // preset start: fine LSB in a band step, 0 unknown
    input  logic        [24:0] n_q20,              // running channel, Q5.20
    input  logic               n_integer,          // frac = 0
    input  logic        [15:0] kdco_nom,           // K_DCO,nominal / f_ref, Q0.20

    // band search
    output logic               band_start,
    output logic               band_abort,
    input  logic               band_done,
    input  logic signed [19:0] band_err,           // target - count, Q.8, 32-cycle window
    output logic               band_from_search,   // band: search result, else preset
    input  logic        [15:0] band_step_q8,       // count step to the band above, 32 cycles, Q.8
    input  logic        [4:0]  band,
    input  logic        [7:0]  integ_lsb,          // integrator, whole fine LSB
    output logic               band_hold,          // band re-centred in tracking: hold it
    output logic               band_up,
    output logic               band_dn,
    output logic signed [8:0]  jump,               // integrator step that goes with a band step

    // converter and loop
    input  logic        [9:0]  cal_steps,
    input  logic               sat,
    input  logic signed [16:0] phi,                // UI, Q.10, clamped to +-64 UI
    input  logic signed [16:0] phi_r,              // phi one cycle later
    input  logic signed [16:0] phi_go,             // K_DCO legs start at or below it, UI, Q.10
    input  logic        [7:0]  fine,
    input  logic               good,
    input  logic               lock_flag,
    input  logic               lol,
    input  logic               ref_lost,           // lost, in the ckl domain
    input  logic               ref_lost_now,       // lost, div_rt domain (ckl may be stopped)
    output logic               ref_ack,
    output logic               mon_arm,

    output logic               mmd_rst,
    output logic               mash_en,
    output logic               tdc_cal,
    input  logic               gain_ok,            // the gain unit's products are the current ones
    output logic               closed,
    output logic               pi_freeze,
    output logic               acq_gear,
    output logic               shift,
    output logic               skip,
    output logic        [7:0]  fine_open,
    output logic        [7:0]  integ_open,
    output logic               k_load,
    output logic               k_reload,
    output logic        [15:0] k_value,
    output logic        [15:0] g_dco,              // K_DCO,nominal / K_DCO,measured, Q4.12
    output logic               lms_en,
    output logic               lock_en,
    output logic               lock,
    output logic        [7:0]  bstep,              // fine LSB in one band step, 0 unknown
    output logic               out_en,
    output logic               dco_rel,            // 1: DCO bias filter released
    output logic        [9:0]  sat_lim,            // converter steps in its 1.5 ns linear range

    output logic               set_lol,
    output logic               set_ref_lost,
    output logic               set_cal_fail,
    output logic               set_acq_fail,
    output logic        [2:0]  why,                // last failure exit, 0 none
    output logic        [3:0]  state
);
    typedef enum logic [3:0] {
        IDLE = 4'd0, BAND = 4'd1, FEST = 4'd2, CAL = 4'd3, KDIV = 4'd4, KREL = 4'd5, KLEG = 4'd6,
        GDIV = 4'd7, REL = 4'd8, ACQ = 4'd9, TRACK = 4'd10, FAULT = 4'd11, FAIL = 4'd12,
        REFRESH = 4'd13
    } st_t;
    st_t st;

    // ---- limits --------------------------------------------------------------------------------
    localparam logic [9:0]  CAL_MIN   = 10'd200;   // steps in 4 ns: 20 ps
    localparam logic [9:0]  CAL_MAX   = 10'd620;   // 6.45 ps
    localparam logic [15:0] G_MIN     = 16'd1638;  // 0.4
    localparam logic [15:0] G_MAX     = 16'd10240; // 2.5
    localparam logic [9:0]  ACQ_LIMIT = 10'd999;   // 4 us from the MMD's release
    localparam logic [1:0]  K_READS_MAX = 2'd2;    // K_DCO ramps read again at most twice
    localparam logic [9:0]  CENTRE_MAX = 10'd79;   // K_DCO legs start by then, phase reached or not
    localparam logic [9:0]  SAT_LIM_TT = 10'd150;  // 1.5 ns at the tt step, until cal has run
    localparam logic [5:0]  GEAR_GOOD = 6'd8;
    localparam logic [9:0]  REFRESH_PERIOD = 10'd1023;
    localparam logic [7:0]  RECENTRE_LO = 8'd48;   // integrator codes that move the band
    localparam logic [7:0]  RECENTRE_HI = 8'd207;

    // ---- failure exits (STATUS.WHY) --------------------------------------------------------------
    localparam logic [2:0]  W_CAL_RANGE    = 3'd1;   // cal step outside CAL_MIN..CAL_MAX
    localparam logic [2:0]  W_CAL_UNSTABLE = 3'd2;   // no two cal counts agree
    localparam logic [2:0]  W_RAMP_SAT     = 3'd3;   // K_DCO ramps saturated, read three times
    localparam logic [2:0]  W_FINE_DEAD    = 3'd4;   // K_DCO ramps show no or reversed fine tuning
    localparam logic [2:0]  W_GDCO_RANGE   = 3'd5;   // g_dco outside G_MIN..G_MAX
    localparam logic [2:0]  W_NO_LOCK      = 3'd6;   // no lock within 4 us of the release

    // ---- shared divider ------------------------------------------------------------------------
    logic        div_start, div_done;
    logic [23:0] div_num, div_quo;
    logic [15:0] div_den;
    logic [2:0]  div_ext;
    logic        div_rnd;

    conrill_udiv #(.WN(24), .WD(16)) u_div (.clk(ckl), .rst_n(rst_n), .start(div_start), .num(div_num),
                                            .den(div_den), .ext(div_ext), .rnd(div_rnd), .quo(div_quo),
                                            .busy(), .done(div_done));

    // ---- state ---------------------------------------------------------------------------------
    logic [9:0]  cnt;                 // cycles in the state
    logic [1:0]  sub;                 // step within a state
    logic [9:0]  cs_prev, cs_prev2;
    logic [7:0]  c0, cstar;
    logic        neg;                 // sign of the divided quantity
    logic        retried;
    logic        from_preset;         // this start uses the preset registers
    logic [5:0]  good_run;
    logic signed [16:0] phi0;                     // a leg's first phase sample, UI, Q.10
    logic signed [17:0] d_a, d_b;
    logic [9:0]  rf_cnt;
    logic        rf_pending;
    logic        sample_bad;
    logic [1:0]  k_reads;             // K_DCO ramps read again after a saturated sample
    logic        bs_pending;
    logic [7:0]  cool;                // cycles before the next re-centring
    logic [7:0]  pre_cnt;             // bypass cycles since reset, saturating at 128
    logic        pre_ok;              // this edge completes the precharge

    // 3/8 of the steps in one 4 ns reference period: the converter's 1.5 ns linear range
    function automatic logic [9:0] range_steps(input logic [9:0] steps);
        logic [11:0] x3;
        x3 = {2'd0, steps} + {1'b0, steps, 1'b0};
        range_steps = {1'b0, x3[11:3]};
    endfunction

    function automatic logic [7:0] clamp8(input logic signed [11:0] x, input logic [7:0] lo,
                                          input logic [7:0] hi);
        clamp8 = (x < $signed({4'd0, lo})) ? lo : (x > $signed({4'd0, hi})) ? hi : 8'(x);
    endfunction

    logic signed [18:0] d_sum, d_dif;
    logic        [16:0] d_sum_m;      // |d_sum|, clamped
    logic        [13:0] bs_c;         // band step, clamped, Q.8
    assign d_dif = d_a - d_b;         // 12 intervals x 128 LSB x K_DCO / f_ref, Q.10
    assign d_sum = d_a + d_b;         // 24 x s(c0)
    assign d_sum_m = (d_sum > 19'sd131071 || d_sum < -19'sd131071) ? 17'h1FFFF
                   : 17'(d_sum[18] ? -d_sum : d_sum);
    assign bs_c    = (band_step_q8 > 16'd16383) ? 14'h3FFF : band_step_q8[13:0];

    logic release_now;
    assign release_now = ((st == REL) && (sub == 2'd1)) || ((st == KREL) && (cnt == 10'd1));
    assign mash_en     = release_now || (!mmd_rst && st != IDLE && st != BAND && st != FEST &&
                                         st != CAL && st != KDIV);

    // ---- bias filter precharge -------------------------------------------------------------------
    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n)           pre_cnt <= '0;
        else if (!pre_cnt[7]) pre_cnt <= pre_cnt + 8'd1;
    end
    assign pre_ok = pre_cnt[7] || (pre_cnt[6:0] == 7'd127);

    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n) begin
            st <= AUTO_START ? BAND : IDLE;
            dco_rel <= 1'b0; sat_lim <= SAT_LIM_TT;
            band_start <= AUTO_START; band_abort <= 1'b0;
            cnt <= '0; sub <= '0; cs_prev <= '0; cs_prev2 <= '0; c0 <= 8'd128; cstar <= 8'd128; neg <= 1'b0;
            retried <= 1'b0; from_preset <= 1'b0; good_run <= '0;
            phi0 <= '0; d_a <= '0; d_b <= '0; rf_cnt <= '0; rf_pending <= 1'b0;
            sample_bad <= 1'b0; k_reads <= '0; bs_pending <= 1'b0; bstep <= '0; cool <= '0;
            band_hold <= 1'b0; band_up <= 1'b0; band_dn <= 1'b0; jump <= '0;
            mmd_rst <= 1'b1; tdc_cal <= 1'b0; closed <= 1'b0; acq_gear <= 1'b0; shift <= 1'b0;
            fine_open <= 8'd128; integ_open <= 8'd128; k_load <= 1'b0; k_reload <= 1'b0;
            k_value <= '0; g_dco <= 16'd4096; band_from_search <= 1'b1;
            div_start <= 1'b0; div_num <= '0; div_den <= '0; div_ext <= '0; div_rnd <= 1'b0;
            set_lol <= 1'b0; set_ref_lost <= 1'b0; set_cal_fail <= 1'b0; set_acq_fail <= 1'b0;
            ref_ack <= 1'b0; why <= '0;
        end else begin
            band_start <= 1'b0; band_abort <= 1'b0; div_start <= 1'b0; div_ext <= '0; div_rnd <= 1'b1;
            k_load <= 1'b0;
            k_reload <= 1'b0; shift <= 1'b0; band_up <= 1'b0; band_dn <= 1'b0; jump <= '0;
            if (cool != '0) cool <= cool - 8'd1;
            set_lol <= 1'b0; set_ref_lost <= 1'b0; set_cal_fail <= 1'b0; set_acq_fail <= 1'b0;
            ref_ack <= ref_lost;
            cnt <= cnt + 10'd1;
            // Each entry to IDLE or BAND below bypasses again; this only covers a start whose precharge
            // was still running when it left the search (a preset start right after reset).
            if (st != IDLE && st != BAND && pre_ok) dco_rel <= 1'b1;

            if (commit) begin
                // clean restart on the new channel, whatever the state
                band_abort <= 1'b1; retried <= 1'b0; band_hold <= 1'b0; bs_pending <= 1'b0; why <= '0;
                bstep <= '0;
                mmd_rst <= 1'b1; tdc_cal <= 1'b0; closed <= 1'b0; acq_gear <= 1'b0;
                rf_pending <= 1'b0;
                from_preset <= preset;
                dco_rel <= preset && pre_ok;
                if (preset) begin
                    band_from_search <= 1'b0;
                    fine_open <= pre_fine; integ_open <= pre_integ; g_dco <= 16'd4096;
                    if (preset_cal) begin st <= CAL; end
                    else begin k_value <= pre_khat; k_load <= 1'b1; st <= REL; end
                end else begin
                    band_from_search <= 1'b1; fine_open <= 8'd128; integ_open <= 8'd128;
                    st <= BAND; band_start <= 1'b1;
                end
                cnt <= '0; sub <= '0; cs_prev <= '0; cs_prev2 <= '0;
            end else case (st)
                IDLE: ;

                // ---- band search, then the fine word from its count ----------------------------
                BAND: if (band_done) begin
                    // |err| / (16 K_DCO,nom / f_ref): fine LSB from the mid code (127 at 128 counts)
                    neg <= band_err[19];
                    div_num <= {1'b0, (band_err > 20'sd32767 || band_err < -20'sd32767) ? 15'h7FFF
                                      : 15'(band_err[19] ? -band_err : band_err), 8'd0};
                    div_den <= kdco_nom;
                    div_start <= 1'b1; st <= FEST; cnt <= '0; dco_rel <= pre_ok;
                end
                FEST: if (div_done) begin
                    c0 <= clamp8(neg ? 12'sd128 - 12'(div_quo > 24'd127 ? 24'd127 : div_quo)
                                     : 12'sd128 + 12'(div_quo > 24'd127 ? 24'd127 : div_quo),
                                 8'd64, 8'd191);
                    st <= CAL; cnt <= '0; cs_prev <= '0; cs_prev2 <= '0;
                end

                // ---- converter step in cal mode: k_hat = N / cal_steps ------------------------------
                CAL: begin
                    tdc_cal <= 1'b1;
                    // Two counts two captures apart must agree: on the transistor converter every other
                    // capture meets the ring and its counter still running in the cal window.
                    if (cnt >= 10'd4) begin
                        cs_prev <= cal_steps; cs_prev2 <= cs_prev;
                        if (cnt >= 10'd6 && (cal_steps - cs_prev2 + 10'd1) <= 10'd2) begin
                            tdc_cal <= 1'b0;
                            if (cal_steps < CAL_MIN || cal_steps > CAL_MAX) begin
                                set_cal_fail <= 1'b1; st <= FAIL; why <= W_CAL_RANGE;
                            end else begin
                                div_num <= 24'(n_q20 >> 4);
                                div_den <= 16'(cal_steps);
                                div_start <= 1'b1; st <= KDIV; cnt <= '0;
                                sat_lim <= range_steps(cal_steps);
                            end
                        end else if (cnt == 10'd19) begin
                            tdc_cal <= 1'b0; set_cal_fail <= 1'b1; st <= FAIL; why <= W_CAL_UNSTABLE;
                        end
                    end
                end
                KDIV: if (div_done) begin
                    k_value <= div_quo[15:0]; k_load <= 1'b1; cnt <= '0; sub <= '0;
                    if (from_preset) begin st <= REL; end
                    else begin
                        fine_open <= c0 + 8'd64; st <= KREL; k_reads <= '0;
                    end
                end

                // ---- K_DCO through the converter: open loop at c0 +- 64 -------------------------
                KREL: begin
                    // At least 7 cycles at c0 + 64, then on until phi reaches phi_go: the divider's release
                    // latency (0.6 to 1.2 ns, one of two by the prescaler's phase) sets where the phase
                    // starts, so a fixed count cannot keep the lower leg inside the converter's range.
                    if (cnt == 10'd0) mmd_rst <= 1'b1;
                    else if (cnt == 10'd1) mmd_rst <= 1'b0;   // MASH steps from here (mash_en)
                    else if (cnt >= 10'd8 && (phi_r <= phi_go || cnt == CENTRE_MAX)) begin
                        fine_open <= c0 - 8'd64; st <= KLEG; cnt <= '0; sub <= '0;
                        sample_bad <= 1'b0;
                    end
                end
                KLEG: begin
                    if ((cnt == 10'd4 || cnt == 10'd16) && sat) sample_bad <= 1'b1;
                    if (cnt == 10'd4) begin
                        phi0 <= phi;
                    end else if (cnt == 10'd16) begin
                        cnt <= '0;
                        if (sub == 2'd0) begin
                            d_a <= phi - phi0; sub <= 2'd1; fine_open <= c0 + 8'd64;
                        end else begin
                            d_b <= phi - phi0; sub <= 2'd0; mmd_rst <= 1'b1; st <= GDIV;
                        end
                    end
                end
                GDIV: begin
                    if (sub == 2'd0) begin
                        if (sample_bad && k_reads != K_READS_MAX) begin
                            // a ramp that left the converter's range is read again from a new release
                            k_reads <= k_reads + 2'd1; fine_open <= c0 + 8'd64; st <= KREL;
                            cnt <= '0; sub <= '0;
                        end else if (sample_bad || d_dif <= 0 || d_dif > 19'sd65535) begin
                            set_cal_fail <= 1'b1; st <= FAIL; why <= sample_bad ? W_RAMP_SAT : (d_dif <= 0) ? W_FINE_DEAD : W_GDCO_RANGE;
                        end else begin
                            // g = 12 x 128 x K_nom / f_ref / d_dif: 192 K_nom 2^5 / d_dif, Q4.12
                            div_num <= (24'(kdco_nom) << 7) + (24'(kdco_nom) << 6);
                            div_den <= 16'(d_dif);
                            div_ext <= 3'd5; div_rnd <= 1'b0;
                            div_start <= 1'b1; sub <= 2'd1;
                        end
                    end else if (sub == 2'd1 && div_done) begin
                        if (div_quo < 24'(G_MIN) || div_quo > 24'(G_MAX)) begin
                            set_cal_fail <= 1'b1; st <= FAIL; why <= W_GDCO_RANGE;
                        end else begin
                            g_dco <= div_quo[15:0];
                            // frequency lock: c* = c0 + 64 d_sum / d_dif
                            neg <= d_sum[18];
                            div_num <= {1'b0, d_sum_m, 6'd0};
                            div_den <= 16'(d_dif);
                            div_start <= 1'b1; sub <= 2'd2;
                        end
                    end else if (sub == 2'd2 && div_done) begin
                        cstar <= clamp8(neg ? 12'(c0) - 12'(div_quo > 24'd255 ? 24'd255 : div_quo)
                                            : 12'(c0) + 12'(div_quo > 24'd255 ? 24'd255 : div_quo),
                                        8'd0, 8'd255);
                        sub <= 2'd3;
                    end else if (sub == 2'd3) begin
                        fine_open <= cstar; integ_open <= cstar; st <= REL; sub <= '0; cnt <= '0;
                    end
                end

                // ---- MMD released aligned to ref, MASH and eps pipeline cleared, loop closed ---------
                REL: begin
                    if (sub == 2'd0) begin
                        mmd_rst <= 1'b1; closed <= 1'b0; sub <= 2'd1;
                        // fine LSB in a band step: count step / (16 K_DCO / f_ref) = 96 x count step
                        // / d_dif, from the K_DCO legs (d_dif = 1536 K_DCO / f_ref): 384 step_q8 / d_dif;
                        // a preset start takes PRE_BSTEP
                        if (from_preset) bstep <= pre_bstep;
                        else if (band_step_q8 != '0 && !band_hold) begin
                            div_num <= (24'(bs_c) << 8) + (24'(bs_c) << 7);
                            div_den <= 16'(d_dif);
                            div_start <= 1'b1; bs_pending <= 1'b1;
                        end
                    end else if (sub == 2'd1) begin
                        mmd_rst <= 1'b0; sub <= 2'd2; cnt <= '0;
                    end else if (cnt >= 10'd1 && gain_ok) begin
                        closed <= 1'b1; acq_gear <= !from_preset; good_run <= '0;
                        st <= ACQ; cnt <= '0; sub <= '0;
                    end
                end
                ACQ: begin
                    if (good) good_run <= (good_run == 6'd63) ? good_run : good_run + 6'd1;
                    else      good_run <= '0;
                    if (acq_gear && good && good_run == GEAR_GOOD - 6'd1) begin
                        acq_gear <= 1'b0; shift <= 1'b1;
                    end
                    if (lock_flag) begin
                        st <= TRACK; rf_cnt <= '0; acq_gear <= 1'b0;
                    end else if (cnt == ACQ_LIMIT) begin
                        set_acq_fail <= 1'b1; why <= W_NO_LOCK; closed <= 1'b0; mmd_rst <= 1'b1; acq_gear <= 1'b0;
                        if (!retried) begin
                            retried <= 1'b1; cnt <= '0; sub <= '0;
                            if (from_preset) st <= REL;
                            else begin st <= BAND; band_start <= 1'b1; fine_open <= 8'd128;
                                       integ_open <= 8'd128; band_hold <= 1'b0; bstep <= '0;
                                       dco_rel <= 1'b0; end
                        end else st <= FAIL;
                    end
                end

                // ---- locked ------------------------------------------------------------------------
                TRACK: begin
                    rf_cnt <= rf_cnt + 10'd1;
                    if (lol) begin
                        set_lol <= 1'b1; closed <= 1'b1;
                        if (relock_en) begin
                            cnt <= '0; sub <= '0; mmd_rst <= 1'b1; closed <= 1'b0;
                            if (from_preset) st <= REL;
                            else begin st <= BAND; band_start <= 1'b1; fine_open <= 8'd128;
                                       integ_open <= 8'd128; band_hold <= 1'b0; bstep <= '0;
                                       dco_rel <= 1'b0; end
                        end else st <= FAULT;
                    end else if (n_integer && rf_cnt == REFRESH_PERIOD && !rf_pending) begin
                        st <= REFRESH; cnt <= '0; sub <= '0; tdc_cal <= 1'b1;
                    end else if (bstep != '0 && cool == '0 && !rf_pending && !bs_pending) begin
                        // band re-centring: the band moves one step and the integrator the other way
                        if (integ_lsb < RECENTRE_LO && band != 5'd0) begin
                            band_dn <= 1'b1; jump <= $signed({1'b0, bstep}); band_hold <= 1'b1;
                            cool <= 8'd255;
                        end else if (integ_lsb > RECENTRE_HI && band != 5'd31) begin
                            band_up <= 1'b1; jump <= -$signed({1'b0, bstep}); band_hold <= 1'b1;
                            cool <= 8'd255;
                        end
                    end
                end
                REFRESH: begin
                    // one cal window pair; the words around it are not phase measurements
                    if (sub == 2'd0) begin
                        if (cnt >= 10'd4) begin cs_prev <= cal_steps; cs_prev2 <= cs_prev; end
                        if (cnt == 10'd6) begin
                            tdc_cal <= 1'b0; sub <= 2'd1; cnt <= '0;
                            if ((cal_steps - cs_prev2 + 10'd1) <= 10'd2 && cal_steps >= CAL_MIN &&
                                cal_steps <= CAL_MAX) begin
                                div_num <= 24'(n_q20 >> 4);
                                div_den <= 16'(cal_steps);
                                div_start <= 1'b1; rf_pending <= 1'b1;
                                sat_lim <= range_steps(cal_steps);
                            end
                        end
                    end else if (cnt == 10'd3) begin
                        st <= TRACK; rf_cnt <= '0;
                    end
                end
                FAULT: ;
                FAIL: ;
                default: begin st <= IDLE; dco_rel <= 1'b0; end
            endcase

            if (rf_pending && div_done && !commit) begin
                k_value <= div_quo[15:0]; k_reload <= 1'b1; rf_pending <= 1'b0;
            end
            if (bs_pending && div_done && !commit) begin
                // beyond the fine range, or from a clamped count step: unusable
                bstep <= (div_quo > 24'd200 || bs_c == 14'h3FFF) ? 8'd0 : div_quo[7:0];
                bs_pending <= 1'b0;
            end

            // reference lost: the ckl domain sees it once the reference is back
            if (ref_lost && !ref_ack && !commit && (st == TRACK || st == REFRESH)) begin
                set_ref_lost <= 1'b1; tdc_cal <= 1'b0; rf_pending <= 1'b0;
                if (relock_en) begin
                    fine_open <= fine; integ_open <= fine; st <= REL; sub <= '0; cnt <= '0;
                    mmd_rst <= 1'b1; closed <= 1'b0;
                end else st <= FAULT;
            end
        end
    end

    assign state      = st;
    // lock and out_en also drop on the monitor's own flag, since ckl stops with the reference
    assign lock       = lock_flag && (st == TRACK || st == REFRESH) && !ref_lost_now;
    assign out_en     = lock && !ref_lost_now;
    assign lock_en    = closed && (st == ACQ || st == TRACK || st == REFRESH);
    assign lms_en     = closed && (st == ACQ || st == TRACK);
    assign skip       = (st == REFRESH);
    assign pi_freeze  = (st == REFRESH) || (st == FAULT) || (st == FAIL) || ref_lost_now ||
                        (ref_lost && !ref_ack);
    // armed only while the divider edge sits near phi_set, far from every ckl edge
    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n) mon_arm <= 1'b0;
        else        mon_arm <= lock && (phi <= 17'sd512) && (phi >= -17'sd512);
    end
endmodule
