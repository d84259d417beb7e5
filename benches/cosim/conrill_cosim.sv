//------------------------------------------------------------------------------
// conrill_cosim.sv  d_cosim wrapper of the logic, preset start by bus
//------------------------------------------------------------------------------
// Vectors, most significant bit first, as the d_cosim instance lists them (all 34 inputs in ONE
// bracket; a second bracket is taken as the outputs):
//   din[22:0]  = {rst_n, ckl, raw[20:0]}
//   dq[9:0]    = q[9:0]                  a port of its own: the Icarus shim keeps 32 bits a port
//   ddiv[0:0]  = div_rt                  reference monitor clock
//   dout[22:0] = {lock, out_en, cnt_en, tdc_cal, mmd_rst, r[4:0], fine[7:0], band[4:0]}
// so an instance reads
//   a1 [rst_n ckl p2_4..p2_0 c2_3..c2_0 p1_4..p1_0 c1_5..c1_0 sgn q9..q0 div_rt]
//      [lock out_en cnt_en tdc_cal mmd_rst r4..r0 f7..f0 b4..b0] logic
// A deck of the first cut's 33 inputs still runs (d_cosim warns of 33 for 34); div_rt then never ticks
// and the reference monitor never fires.
// Plusargs (codes): +band +fine +integ +khat +kp +ki +nint +frac +phiset, +khatcal (measure k_hat in
// cal mode instead of +khat), +trace (cosim_trace.txt: time phi y sat fine lock).
// After reset they are written over the bus, one register a ckl cycle, and a commit starts the loop
// from them (preset mode): the MMD is released on the 12th ckl rising edge after reset.
`timescale 1ps/1fs

module conrill_cosim (
    input  logic [22:0] din,
    input  logic [9:0]  dq,
    input  logic [0:0]  ddiv,
    output logic [22:0] dout
);
    // ---- presets -------------------------------------------------------------------------------
    int band_set = 16, fine_init = 128, integ_init = 128, k_hat = 4669, kp = 5120, ki = 154;
    int n_int = 23, frac = 786432, phi_set = 155648;
    bit khat_cal = 0;

    initial begin : presets
        int v;
        if ($value$plusargs("band=%d", v))   band_set   = v;
        if ($value$plusargs("fine=%d", v))   fine_init  = v;
        if ($value$plusargs("integ=%d", v))  integ_init = v;
        if ($value$plusargs("khat=%d", v))   k_hat      = v;
        if ($value$plusargs("kp=%d", v))     kp         = v;
        if ($value$plusargs("ki=%d", v))     ki         = v;
        if ($value$plusargs("nint=%d", v))   n_int      = v;
        if ($value$plusargs("frac=%d", v))   frac       = v;
        if ($value$plusargs("phiset=%d", v)) phi_set    = v;
        khat_cal = $test$plusargs("khatcal");
        $display("conrill_cosim presets: band %0d fine %0d integ %0d khat %0d kp %0d ki %0d nint %0d frac %0d phiset %0d khatcal %0d",
                 band_set, fine_init, integ_init, k_hat, kp, ki, n_int, frac, phi_set, khat_cal);
    end

    // ---- bus writes of the preset start ----------------------------------------------------------
    logic        ckl, rst_n, we;
    logic [4:0]  addr;
    logic [31:0] wdata, rdata;
    int          widx;
    longint      nq, phi_fr;

    assign rst_n = din[22];
    assign ckl   = din[21];

    always_comb begin
        nq     = (longint'(n_int) <<< 20) + longint'(frac);
        phi_fr = (nq > 0) ? ((longint'(phi_set) <<< 20) + nq / 2) / nq : 0;   // interval / T_ref
        we = (widx < 10);
        case (widx)
            0:       begin addr = 5'h04; wdata = 32'(band_set);   end
            1:       begin addr = 5'h05; wdata = 32'(fine_init);  end
            2:       begin addr = 5'h06; wdata = 32'(integ_init); end
            3:       begin addr = 5'h07; wdata = 32'(k_hat);      end
            4:       begin addr = 5'h08; wdata = 32'(kp);         end
            5:       begin addr = 5'h09; wdata = 32'(ki);         end
            6:       begin addr = 5'h01; wdata = 32'(n_int);      end
            7:       begin addr = 5'h02; wdata = 32'(frac);       end
            8:       begin addr = 5'h0A; wdata = 32'(phi_fr);     end
            9:       begin addr = 5'h00; wdata = {28'd0, khat_cal, 3'b111}; end   // relock, preset, commit
            default: begin addr = 5'h03; wdata = '0;              end
        endcase
    end

    always @(posedge ckl or negedge rst_n)
        if (!rst_n) widx <= 0;
        else if (widx < 10) widx <= widx + 1;

    // ---- logic ---------------------------------------------------------------------------------
    logic [4:0] band, r;
    logic [7:0] fine;
    logic       lock, lol, out_en, cnt_en, tdc_cal, mmd_rst;
    logic signed [31:0] phi;

    conrill_core #(.AUTO_START(1'b0)) u_core (
        .ckl(ckl), .rst_n(rst_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .raw(din[20:0]), .q(dq), .div_rt(ddiv[0]), .r(r), .mmd_rst(mmd_rst), .cnt_en(cnt_en),
        .band(band), .fine(fine), .tdc_cal(tdc_cal), .out_en(out_en), .lock(lock), .lol(lol),
        .phi(phi));

    assign dout = {lock, out_en, cnt_en, tdc_cal, mmd_rst, r, fine, band};

    // ---- trace: one line a ref rising edge, as the PI uses it --------------------------------------
    int fd = 0;
    initial if ($test$plusargs("trace")) fd = $fopen("cosim_trace.txt", "w");
    always @(negedge ckl) if (fd != 0)
        $fdisplay(fd, "%0.3f %0.6f %0d %0d %0d %0d", $realtime, $itor(phi) / 65536.0, u_core.y,
                  u_core.sat, fine, lock);
endmodule
