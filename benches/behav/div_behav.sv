//------------------------------------------------------------------------------
// div_behav.sv  Behavioural divider for the behavioural loop
//------------------------------------------------------------------------------
// MMD: while mmd_rst is high it is held. Once mmd_rst is low, the first DCO (ckv) rising edge after
// a ref rising edge starts it (aligned loop close, review R1); that edge is count 0. r is copied as ref
// falls (div_mmd copies it one to two ckp periods later), and the copy is loaded at the start and at
// every output edge: the output edge comes r DCO edges after the previous one. So the ratio copied after
// ckl k rises (ref falling) is loaded by divider edge k+1 and shapes edge k+2.
// div_rt rises on the DCO edge that ends the count (the retimed edge; no extra delay in this model)
// and falls RT_HIGH DCO edges later.
// div_cnt: q counts the prescaler output ckp = ckv/P while cnt_en, retimed on ref, is high; frozen
// otherwise; free running mod 1024.
// dco_gaps counts DCO periods 1.5x longer than the one before (a lost edge; the bench checks it is 0).
`timescale 1ps/1fs

module div_behav #(
    parameter int P       = 4,     // prescaler modulus (placeholder)
    parameter int RT_HIGH = 4      // div_rt high time, DCO cycles
) (
    input  logic       ckv,
    input  logic       refc,
    input  logic [4:0] r,          // ratio, 14..28
    input  logic       mmd_rst,    // 1 holds the MMD
    input  logic       cnt_en,     // div_cnt gate (retimed on ref here)
    output logic       div_rt,
    output logic [9:0] q
);
    bit  running = 0;              // MMD counting
    bit  ref_seen = 0;             // a ref edge came with mmd_rst low: start on the next DCO edge
    int  cnt = 0;                  // DCO edges since the last output edge
    int  ratio = 16;               // ratio loaded at the last output edge
    int  r_copy = 16;              // r as ref last fell
    int  pre = 0;                  // prescaler phase
    bit  cnt_en_rt = 0;            // cnt_en retimed on ref
    real t_ckv = 0.0, per = 0.0;   // last DCO edge and period, ps
    int  dco_gaps = 0;             // DCO periods 1.5x longer than the one before: a lost edge (self-check)

    initial begin div_rt = 0; q = '0; end

    always @(negedge refc) r_copy = int'(r);

    always @(posedge refc) begin
        cnt_en_rt = cnt_en;
        if (!mmd_rst && !running) ref_seen = 1;
    end

    always @(posedge ckv) begin
        if (per > 0.0 && ($realtime - t_ckv) > 1.5 * per) dco_gaps = dco_gaps + 1;
        if (t_ckv > 0.0) per = $realtime - t_ckv;
        t_ckv = $realtime;
        if (mmd_rst) begin
            running = 0; ref_seen = 0; cnt = 0; div_rt = 0;
        end else if (!running) begin
            if (ref_seen) begin
                running = 1; cnt = 0; ratio = r_copy;    // count 0, first ratio loaded
            end
        end else begin
            cnt = cnt + 1;
            if (cnt == ratio) begin
                div_rt = 1;                               // output edge
                cnt = 0;
                ratio = r_copy;                           // next ratio
            end else if (cnt == RT_HIGH) begin
                div_rt = 0;
            end
        end
        pre = (pre + 1) % P;                              // prescaler, free running
        if (pre == 0 && cnt_en_rt) q = q + 10'd1;
    end
endmodule
