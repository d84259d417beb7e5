//------------------------------------------------------------------------------
// conrill_cosim.sv  d_cosim wrapper of the logic, preset start by bus
//------------------------------------------------------------------------------
// Vectors, most significant bit first, as the d_cosim instance lists them (all 34 inputs in ONE
// bracket; a second bracket is taken as the outputs):
//   din[22:0]  = {rst_n, ckl, raw[20:0]}
//   dq[9:0]    = q[9:0]                  a port of its own: the Icarus shim keeps 32 bits a port
//   ddiv[0:0]  = div_rt                  reference monitor clock
//   dout[25:0] = {trim[2:0], lock, out_en, cnt_en, tdc_cal, mmd_rst, r[4:0], fine[7:0], band[4:0]}
// so an instance reads
//   a1 [rst_n ckl p2_4..p2_0 c2_3..c2_0 p1_4..p1_0 c1_5..c1_0 sgn q9..q0 div_rt]
//      [t2 t1 t0 lock out_en cnt_en tdc_cal mmd_rst r4..r0 f7..f0 b4..b0] logic
// A deck of the first cut's 33 inputs still runs (d_cosim warns of 33 for 34); div_rt then never ticks
// and the reference monitor never fires.
// Plusargs (codes): +band +fine +integ +khat +kp +nint +frac +phiset +trim, +khatcal (measure k_hat
// in cal mode instead of +khat), +trace (cosim_trace.txt: time phi y sat fine lock). Without +kp the gain
// register keeps its reset value (its slot rewrites PRE_BAND); Ki is Kp/32 in the logic.
// After reset they are written over the bus, one register a ckl cycle, and a commit starts the loop
// from them (preset mode): the MMD is released on the 12th ckl rising edge after reset. +trim (PRE_TRIM,
// the range trim on t2..t0) is written first, and only when it differs from the reset value 4, so a
// deck without it keeps that schedule; with it the release comes one edge later.
// +logstate writes cosim_statelog.txt, one line of the core's state a ckl rising edge (STATE_FIELDS).
// +loadstate loads cosim_state.txt (one such line) instead of the bus writes, for the two-run lock form:
//   rst_n rising        the state's static part (channel, presets, band, fine, k_hat, g_dco), loop open,
//                       and the trim from +trim
//   ckl rising 1        sequencer to REL; 2: MASH and ratio pipeline deposited; 3: the MMD's release
//   ckl rising 3..10    open loop (the sequencer parked in FAULT: MASH running, PI open, lock clear)
//   ckl rising 5        phase moved to +target UI in whole UI: a one-cycle ratio offset
//   ckl rising 7        the rest, from that edge's phi (now small, so the converter's gain error stays
//                       small in it): a one-cycle fine offset through +kdcoui = K_DCO / f_ref in UI a
//                       fine LSB, Q0.16; +target in UI, Q.16 (the open loop's edge 8 restores the word)
//   ckl rising 10       loop closed in TRACK with the state's integrator, LMS and lock detector
// Every deposit is made 1 ps after the clock edge of the register's own domain, so it replaces what
// the edge wrote.
// +xtrace writes cosim_tracex.txt, one line a ref rising edge: time phi y sat fine lock r eps_d2 k_hat.
`timescale 1ps/1fs

module conrill_cosim (
    input  logic [22:0] din,
    input  logic [9:0]  dq,
    input  logic [0:0]  ddiv,
    output logic [25:0] dout
);
    // ---- presets -------------------------------------------------------------------------------
    int band_set = 16, fine_init = 128, integ_init = 128, k_hat = 4669, kp = -1;   // -1: not written
    int n_int = 23, frac = 786432, phi_set = 155648, trim_set = 4;
    bit khat_cal = 0;
    bit state_mode = 0;

    initial begin : presets
        int v;
        if ($value$plusargs("band=%d", v))   band_set   = v;
        if ($value$plusargs("fine=%d", v))   fine_init  = v;
        if ($value$plusargs("integ=%d", v))  integ_init = v;
        if ($value$plusargs("khat=%d", v))   k_hat      = v;
        if ($value$plusargs("kp=%d", v))     kp         = v;
        if ($value$plusargs("nint=%d", v))   n_int      = v;
        if ($value$plusargs("frac=%d", v))   frac       = v;
        if ($value$plusargs("phiset=%d", v)) phi_set    = v;
        if ($value$plusargs("trim=%d", v))   trim_set   = v;
        khat_cal = $test$plusargs("khatcal");
        state_mode = $test$plusargs("loadstate");
        $display("conrill_cosim presets: band %0d fine %0d integ %0d khat %0d kp %0d nint %0d frac %0d phiset %0d khatcal %0d trim %0d",
                 band_set, fine_init, integ_init, k_hat, kp, n_int, frac, phi_set, khat_cal, trim_set);
    end

    // ---- bus writes of the preset start ----------------------------------------------------------
    logic        ckl, rst_n, we;
    logic [4:0]  addr;
    logic [31:0] wdata, rdata;
    int          widx, wsel, nwr;
    longint      nq, phi_fr;

    assign rst_n = din[22];
    assign ckl   = din[21];

    always_comb begin
        nq     = (longint'(n_int) <<< 20) + longint'(frac);
        phi_fr = (nq > 0) ? ((longint'(phi_set) <<< 20) + nq / 2) / nq : 0;   // interval / T_ref
        nwr  = (trim_set != 4) ? 11 : 10;
        wsel = widx - nwr + 10;                    // -1: PRE_TRIM
        we = (widx < nwr) && !state_mode;
        case (wsel)
            -1:      begin addr = 5'h0C; wdata = 32'(trim_set);   end
            0:       begin addr = 5'h04; wdata = 32'(band_set);   end
            1:       begin addr = 5'h05; wdata = 32'(fine_init);  end
            2:       begin addr = 5'h06; wdata = 32'(integ_init); end
            3:       begin addr = 5'h07; wdata = 32'(k_hat);      end
            4:       begin addr = (kp < 0) ? 5'h04 : 5'h08; wdata = (kp < 0) ? 32'(band_set) : 32'(kp); end
            5:       begin addr = 5'h04; wdata = 32'(band_set);   end   // once KI: Ki is Kp/32 in the logic
            6:       begin addr = 5'h01; wdata = 32'(n_int);      end
            7:       begin addr = 5'h02; wdata = 32'(frac);       end
            8:       begin addr = 5'h0A; wdata = 32'(phi_fr);     end
            9:       begin addr = 5'h00; wdata = {28'd0, khat_cal, 3'b111}; end   // relock, preset, commit
            default: begin addr = 5'h03; wdata = '0;              end
        endcase
    end

    always @(posedge ckl or negedge rst_n)
        if (!rst_n) widx <= 0;
        else if (widx < nwr) widx <= widx + 1;

    // ---- logic ---------------------------------------------------------------------------------
    logic [4:0] band, r;
    logic [7:0] fine;
    logic [2:0] trim;
    logic       lock, lol, out_en, cnt_en, tdc_cal, mmd_rst;
    logic       dco_rel;                           // not on dout: the decks set the DCO's rel port
    logic signed [31:0] phi;

    conrill_core #(.AUTO_START(1'b0)) u_core (
        .ckl(ckl), .rst_n(rst_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .raw(din[20:0]), .q(dq), .div_rt(ddiv[0]), .r(r), .mmd_rst(mmd_rst), .cnt_en(cnt_en),
        .band(band), .fine(fine), .trim(trim), .tdc_cal(tdc_cal), .out_en(out_en), .lock(lock), .lol(lol),
        .dco_rel(dco_rel), .phi(phi));

    logic signed [4:0] r_adj = '0;                 // bench-side one-cycle ratio offset (+state)
    logic [4:0] r_out;
    assign r_out = 5'($signed({1'b0, r}) + r_adj);
    assign dout = {trim, lock, out_en, cnt_en, tdc_cal, mmd_rst, r_out, fine, band};

    // ---- trace: one line a ref rising edge, as the PI uses it --------------------------------------
    int fd = 0;
    initial if ($test$plusargs("trace")) fd = $fopen("cosim_trace.txt", "w");
    always @(negedge ckl) if (fd != 0)
        $fdisplay(fd, "%0.3f %0.6f %0d %0d %0d %0d", $realtime, $itor(phi) / 65536.0, u_core.y,
                  u_core.sat, fine, lock);
    int fx = 0;
    initial if ($test$plusargs("xtrace")) fx = $fopen("cosim_tracex.txt", "w");
    always @(negedge ckl) if (fx != 0)
        $fdisplay(fx, "%0.3f %0.6f %0d %0d %0d %0d %0d %0d %0d", $realtime, $itor(phi) / 65536.0,
                  u_core.y, u_core.sat, fine, lock, r_out, u_core.eps_d2, u_core.k_hat);

    // ---- state log and state load (two-run lock form) ------------------------------------------
    // STATE_FIELDS: band fine integ(Q8.13) lms_acc(Q0.22) k_pre g_dco acc1 acc2 c2_d r eps_acc eps_d1
    //               eps_d2 gain.phi_set gain.k gain.gain gain.k_phi lock good_cnt fill part h0 h1 h2
    //               abs_sum n bad_wins end_cnt good phi
    // The gain unit's products are loaded with the state and recomputed from it in its next rounds.
    int fs = 0;
    initial if ($test$plusargs("logstate")) fs = $fopen("cosim_statelog.txt", "w");
    always @(posedge ckl) if (fs != 0) begin
        #1;
        $fwrite(fs, "%0.3f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", $realtime,
                u_core.band, u_core.fine, u_core.u_pi.integ, u_core.u_lms.acc, u_core.u_lms.k_pre,
                u_core.g_dco, u_core.u_mash.acc1, u_core.u_mash.acc2, u_core.u_mash.c2_d,
                u_core.u_mash.r, u_core.u_mash.eps_acc, u_core.eps_d1, u_core.eps_d2);
        $fwrite(fs, " %0d %0d %0d %0d", u_core.u_gain.phi_set, u_core.u_gain.k, u_core.u_gain.gain,
                u_core.u_gain.k_phi);
        $fwrite(fs, " %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", u_core.u_lock.lock,
                u_core.u_lock.good_cnt, u_core.u_lock.fill, u_core.u_lock.part, u_core.u_lock.h0,
                u_core.u_lock.h1, u_core.u_lock.h2, u_core.u_lock.abs_sum, u_core.u_lock.n,
                u_core.u_lock.bad_wins, u_core.u_lock.end_cnt, u_core.u_lock.good);
        $fwrite(fs, " %0d\n", u_core.phi);
    end

    localparam int NSTATE = 30;                    // fields after the time stamp
    longint sv[NSTATE];
    int     target_q16 = 19661, kdcoui_q16 = 467, ncl = 0;
    int     dphi, dr, rem, dfine, fnew;

    initial if (state_mode) begin : load
        int fd_s, n;
        real t_s;
        fd_s = $fopen("cosim_state.txt", "r");
        if (fd_s == 0) begin
            $display("conrill_cosim: +loadstate given but cosim_state.txt is missing"); $fatal(1);
        end
        n = $fscanf(fd_s, "%f", t_s);
        for (int i = 0; i < NSTATE; i++) n += $fscanf(fd_s, "%d", sv[i]);
        $fclose(fd_s);
        if (n != NSTATE + 1) begin
            $display("conrill_cosim: cosim_state.txt has %0d fields, %0d expected", n, NSTATE + 1); $fatal(1);
        end
        void'($value$plusargs("target=%d", target_q16));
        void'($value$plusargs("kdcoui=%d", kdcoui_q16));
        $display("conrill_cosim state: band %0d fine %0d integ %0d acc %0d g %0d mash %0d %0d %0d r %0d target %0d kdcoui %0d",
                 sv[0], sv[1], sv[2], sv[3], sv[5], sv[6], sv[7], sv[8], sv[9], target_q16, kdcoui_q16);
    end

    always @(posedge rst_n) if (state_mode) begin
        #1;
                u_core.u_regs.n_int = 5'(n_int);     u_core.u_regs.frac = 20'(frac);
                u_core.u_regs.pre_band = 5'(sv[0]);  u_core.u_regs.pre_fine = 8'(sv[1]);
                u_core.u_regs.pre_integ = 8'(sv[1]); u_core.u_regs.pre_khat = 16'(sv[4]);
                if (kp >= 0) u_core.u_regs.kp = 16'(kp);
                u_core.u_regs.phi_set_fr = 16'(phi_fr);
                u_core.u_regs.relock_q = 1'b0;       u_core.u_regs.preset_q = 1'b1;
                u_core.u_seq.st = u_core.u_seq.IDLE;
                u_core.u_seq.from_preset = 1'b1;     u_core.u_seq.band_from_search = 1'b0;
                u_core.u_seq.band_hold = 1'b0;       u_core.u_seq.bstep = '0;
                u_core.u_seq.fine_open = 8'(sv[1]);  u_core.u_seq.integ_open = 8'(sv[1]);
                u_core.u_seq.g_dco = 16'(sv[5]);     u_core.u_seq.acq_gear = 1'b0;
                u_core.u_seq.closed = 1'b0;          u_core.u_seq.mmd_rst = 1'b1;
                u_core.u_lms.acc = 21'(sv[3]);       u_core.u_lms.k_pre = 14'(sv[4]);
                u_core.band = 5'(sv[0]);             u_core.u_pi.fine = 8'(sv[1]);
                u_core.g_prev = 16'(sv[5]);          u_core.u_gain.ok = 1'b1;
                u_core.u_gain.phi_set = 24'(sv[13]); u_core.u_gain.k = 19'(sv[14]);
                u_core.u_gain.gain = 16'(sv[15]);    u_core.u_gain.k_phi = 24'(sv[16]);
                u_core.u_regs.pre_trim = 3'(trim_set); u_core.u_band.trim = 3'(trim_set);
    end

    always @(posedge ckl) if (state_mode && rst_n) begin
        ncl = ncl + 1;
        #1;
        case (ncl)
            1: begin
                u_core.u_seq.st = u_core.u_seq.REL; u_core.u_seq.sub = '0; u_core.u_seq.cnt = '0;
            end
            2: begin
                // r sits on ckl's falling edge: deposited here, it is what the divider copies after ref
                // falls, and the next falling edge steps it from the deposited state
                u_core.u_mash.acc1 = 20'(sv[6]);  u_core.u_mash.acc2 = 20'(sv[7]);
                u_core.u_mash.c2_d = 1'(sv[8]);   u_core.u_mash.r = 5'(sv[9]);
                u_core.u_mash.eps_acc = 21'(sv[10]);
                u_core.eps_d1 = 16'(sv[11]);      u_core.eps_d2 = 16'(sv[12]);
            end
            3: begin
                u_core.u_seq.st = u_core.u_seq.FAULT;
            end
            5: begin
                // whole UI by the ratio: a ratio registered on this edge shapes the word of edge 7
                dphi = target_q16 - int'(u_core.phi);
                dr = (dphi >= 0) ? (dphi + 32768) / 65536 : -((-dphi + 32768) / 65536);
                r_adj = 5'(dr);
                $display("conrill_cosim steer: phi %0d ratio %0d", u_core.phi, dr);
            end
            6: r_adj = '0;
            7: begin
                // the rest by the fine word for one reference cycle (DCO faster: phi falls)
                rem = target_q16 - int'(u_core.phi);
                dfine = (rem >= 0) ? -((rem + kdcoui_q16 / 2) / kdcoui_q16)
                                   : ((-rem + kdcoui_q16 / 2) / kdcoui_q16);
                fnew = int'(sv[1]) + dfine;
                if (fnew < 0) fnew = 0;
                if (fnew > 255) fnew = 255;
                // into the fine register itself: through fine_open it would wait for the next edge and
                // straddle the last open sample, which the check takes for the settled offset
                u_core.u_pi.fine = 8'(fnew);
                $display("conrill_cosim steer: phi %0d fine %0d", u_core.phi, fnew);
            end
            10: begin
                u_core.u_seq.st = u_core.u_seq.TRACK; u_core.u_seq.closed = 1'b1;
                u_core.u_seq.rf_cnt = '0;             u_core.u_seq.cool = '0;
                u_core.pull_in = 1'b0;                u_core.u_pi.integ = 21'(sv[2]);
                u_core.u_lock.lock = 1'(sv[17]);      u_core.u_lock.good_cnt = 4'(sv[18]);
                u_core.u_lock.fill = 2'(sv[19]);      u_core.u_lock.part = 12'(sv[20]);
                u_core.u_lock.h0 = 12'(sv[21]);       u_core.u_lock.h1 = 12'(sv[22]);
                u_core.u_lock.h2 = 12'(sv[23]);       u_core.u_lock.abs_sum = 14'(sv[24]);
                u_core.u_lock.n = 4'(sv[25]);         u_core.u_lock.bad_wins = 3'(sv[26]);
                u_core.u_lock.end_cnt = 7'(sv[27]);   u_core.u_lock.good = 1'(sv[28]);
                // the detector's registered inputs: enabled, with the loaded phi (Q.16 to Q.10)
                u_core.en_lk = 1'b1;                  u_core.skip_lk = 1'b0;
                u_core.phi_lk = 17'(sv[29] >>> 6);
            end
            default: ;
        endcase
    end
endmodule
