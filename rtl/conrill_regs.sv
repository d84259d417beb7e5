//------------------------------------------------------------------------------
// conrill_regs.sv  Register block: channel, presets, status
//------------------------------------------------------------------------------
`timescale 1ps/1fs

module conrill_regs (
    input  logic               ckl,
    input  logic               rst_n,
    input  logic        [4:0]  addr,
    input  logic        [31:0] wdata,
    input  logic               we,
    output logic        [31:0] rdata,

    // running channel and controls
    output logic        [4:0]  n_int,
    output logic        [19:0] frac,
    output logic               commit,
    output logic               relock_en,
    output logic               preset,
    output logic               preset_cal,
    output logic        [4:0]  pre_band,
    output logic        [7:0]  pre_fine,
    output logic        [7:0]  pre_integ,
    output logic        [15:0] pre_khat,
    output logic        [15:0] kp,
    output logic        [15:0] ki,
    output logic        [15:0] phi_set_fr,
    output logic        [15:0] kdco_nom,

    // status
    input  logic               lock,
    input  logic               out_en,
    input  logic               set_lol,
    input  logic               set_ref_lost,
    input  logic               set_cal_fail,
    input  logic               set_acq_fail,
    input  logic        [3:0]  state,
    input  logic        [15:0] k_hat,
    input  logic        [15:0] g_dco,
    input  logic        [4:0]  band,
    input  logic        [7:0]  fine,
    input  logic signed [31:0] phi,
    input  logic signed [24:0] integ,
    output logic               lol_any              // sticky loss of lock or of the reference
);
    // ---- map -----------------------------------------------------------------------------------
    localparam logic [4:0] A_CTRL   = 5'h00, A_NINT  = 5'h01, A_FRAC   = 5'h02, A_STATUS = 5'h03,
                           A_PBAND  = 5'h04, A_PFINE = 5'h05, A_PINTEG = 5'h06, A_PKHAT  = 5'h07,
                           A_KP     = 5'h08, A_KI    = 5'h09, A_PHISET = 5'h0A, A_KDCO   = 5'h0B,
                           A_KHAT   = 5'h10, A_GDCO  = 5'h11, A_TUNE   = 5'h12, A_PHI    = 5'h13,
                           A_INTEG  = 5'h14;

    logic [4:0]  n_int_wr;            // written, not yet committed
    logic [19:0] frac_wr;
    logic        st_lol, st_ref, st_cal, st_acq, st_wr;
    logic        ok;                  // this write is in range

    // ---- write check ---------------------------------------------------------------------------
    always_comb begin
        ok = 1'b1;
        case (addr)
            A_CTRL:   ok = (wdata[31:4] == '0) &&
                           (!wdata[0] || (n_int_wr >= 5'd16 && n_int_wr <= 5'd23) ||
                            (n_int_wr == 5'd24 && frac_wr == '0));
            A_NINT:   ok = (wdata[31:5] == '0) && (wdata[4:0] >= 5'd16) && (wdata[4:0] <= 5'd24);
            A_FRAC:   ok = (wdata[31:20] == '0);
            A_STATUS: ok = 1'b1;
            A_PBAND:  ok = (wdata[31:5] == '0);
            A_PFINE, A_PINTEG:
                      ok = (wdata[31:8] == '0);
            A_PKHAT, A_KDCO:
                      ok = (wdata[31:16] == '0) && (wdata[15:0] != '0);
            A_KP, A_KI, A_PHISET:
                      ok = (wdata[31:16] == '0);
            default:  ok = 1'b0;      // unknown or read-only
        endcase
    end

    // a commit takes the mode bits written with it
    logic ctrl_wr, relock_q, preset_q, preset_cal_q;
    assign ctrl_wr    = we && ok && (addr == A_CTRL);
    assign commit     = ctrl_wr && wdata[0];
    assign relock_en  = ctrl_wr ? wdata[1] : relock_q;
    assign preset     = ctrl_wr ? wdata[2] : preset_q;
    assign preset_cal = ctrl_wr ? wdata[3] : preset_cal_q;

    always_ff @(posedge ckl or negedge rst_n) begin
        if (!rst_n) begin
            n_int <= 5'd23; frac <= 20'd786432; n_int_wr <= 5'd23; frac_wr <= 20'd786432;
            relock_q <= 1'b1; preset_q <= 1'b0; preset_cal_q <= 1'b0;
            pre_band <= 5'd16; pre_fine <= 8'd128; pre_integ <= 8'd128; pre_khat <= 16'd4669;
            kp <= 16'd5120; ki <= 16'd154; phi_set_fr <= 16'd6554; kdco_nom <= 16'd8389;
            st_lol <= 1'b0; st_ref <= 1'b0; st_cal <= 1'b0; st_acq <= 1'b0; st_wr <= 1'b0;
        end else begin
            if (set_lol)      st_lol <= 1'b1;
            if (set_ref_lost) st_ref <= 1'b1;
            if (set_cal_fail) st_cal <= 1'b1;
            if (set_acq_fail) st_acq <= 1'b1;
            if (we && !ok)    st_wr  <= 1'b1;
            if (we && ok) begin
                case (addr)
                    A_CTRL: begin
                        relock_q <= wdata[1]; preset_q <= wdata[2]; preset_cal_q <= wdata[3];
                        if (wdata[0]) begin n_int <= n_int_wr; frac <= frac_wr; end
                    end
                    A_NINT:   n_int_wr   <= wdata[4:0];
                    A_FRAC:   frac_wr    <= wdata[19:0];
                    A_STATUS: begin                           // write 1 to clear
                        if (wdata[2]) st_lol <= set_lol;
                        if (wdata[3]) st_ref <= set_ref_lost;
                        if (wdata[4]) st_cal <= set_cal_fail;
                        if (wdata[5]) st_acq <= set_acq_fail;
                        if (wdata[6]) st_wr  <= 1'b0;
                    end
                    A_PBAND:  pre_band   <= wdata[4:0];
                    A_PFINE:  pre_fine   <= wdata[7:0];
                    A_PINTEG: pre_integ  <= wdata[7:0];
                    A_PKHAT:  pre_khat   <= wdata[15:0];
                    A_KP:     kp         <= wdata[15:0];
                    A_KI:     ki         <= wdata[15:0];
                    A_PHISET: phi_set_fr <= wdata[15:0];
                    A_KDCO:   kdco_nom   <= wdata[15:0];
                    default: ;
                endcase
            end
        end
    end

    assign lol_any = st_lol || st_ref;

    // ---- read ----------------------------------------------------------------------------------
    always_comb begin
        case (addr)
            A_CTRL:   rdata = {28'd0, preset_cal_q, preset_q, relock_q, 1'b0};
            A_NINT:   rdata = {27'd0, n_int};
            A_FRAC:   rdata = {12'd0, frac};
            A_STATUS: rdata = {20'd0, state, 1'b0, st_wr, st_acq, st_cal, st_ref, st_lol, out_en, lock};
            A_PBAND:  rdata = {27'd0, pre_band};
            A_PFINE:  rdata = {24'd0, pre_fine};
            A_PINTEG: rdata = {24'd0, pre_integ};
            A_PKHAT:  rdata = {16'd0, pre_khat};
            A_KP:     rdata = {16'd0, kp};
            A_KI:     rdata = {16'd0, ki};
            A_PHISET: rdata = {16'd0, phi_set_fr};
            A_KDCO:   rdata = {16'd0, kdco_nom};
            A_KHAT:   rdata = {16'd0, k_hat};
            A_GDCO:   rdata = {16'd0, g_dco};
            A_TUNE:   rdata = {16'd0, fine, 3'd0, band};
            A_PHI:    rdata = phi;
            A_INTEG:  rdata = {{7{integ[24]}}, integ};
            default:  rdata = '0;
        endcase
    end
endmodule
