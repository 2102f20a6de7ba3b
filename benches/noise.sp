* ---------------------------------------------------------------------------
* noise.sp    mixer noise figure estimate at 2 MHz IF
* ---------------------------------------------------------------------------

.include ../cells/quad.spice
.include ../cells/tia.spice
.include ../cells/comparator.spice

* KLU gives wrong .noise results; keep the sparse solver.
.option sparse

* ---------------------------------------------------------------------------
* Supply and LO
* ---------------------------------------------------------------------------
VDD     vdd       0         {vdd}
* phase one first; the control block swaps them
VLOP    lop       0         {vdd}
VLON    lon       0         0

* ---------------------------------------------------------------------------
* RF source
* ---------------------------------------------------------------------------
* 50 ohm differential, 25 ohm per leg
VSOURCE source_p  source_n  0  ac 1
VRETURN source_n  0         0
RSP     source_p  block_p   25
RSN     source_n  block_n   25
* The 1 nF blocks of the loop bench are 80 ohm at 2 MHz but a short at
* the 436 MHz RF; 1 uF here keeps the static-LO run at RF conditions.
CBP     block_p   rfp       1u
CBN     block_n   rfn       1u

* ---------------------------------------------------------------------------
* Signal path
* ---------------------------------------------------------------------------
XQUAD   rfp  rfn  lop  lon  bbp  bbn  0            quad
XTIA    bbp  bbn  ifp  ifn  vdd  0                 tia

* ---------------------------------------------------------------------------
* Sampler load
* ---------------------------------------------------------------------------
* clock held low, tails off
VCLK    clk       0         0
* dither inputs at vdd/3 through the DAC's 3 kohm
VDITHER dither    0         {vdd/3}
RDP     dither    dp        3k
RDN     dither    dn        3k
XSAMPLER ifp ifn dp dn clk bit vdd 0           comparator

* ---------------------------------------------------------------------------
* Noise figure
* ---------------------------------------------------------------------------
* This is an estimate from .noise with the quad held in each LO phase:
* F = N_total / ((8/pi^2) N_source), N_source from the two 25 ohm legs.
* The op-amp share is everything in the TIA except Rin and Rf; the
* sampler's IF network is counted apart.

.control
set num_threads=1
op
let supply = v(vdd)
set full_supply = $&supply

* phase one: lop high
noise v(ifp,ifn) vsource lin 1 2e6 2e6 1
setplot noise1
let total = onoise_spectrum^2
let source = onoise_rsp^2 + onoise_rsn^2
let rin = onoise_r.xtia.xrin1.rsky130_fd_pr__res_generic_po^2 + onoise_r.xtia.xrin2.rsky130_fd_pr__res_generic_po^2
let rf = onoise_r.xtia.xrf1.rbody^2 + onoise_r.xtia.xrf1.rhead^2 + onoise_r.xtia.xrf2.rbody^2 + onoise_r.xtia.xrf2.rhead^2
let quad = onoise.m.xquad.xmp1.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xquad.xmp2.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xquad.xmn1.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xquad.xmn2.msky130_fd_pr__nfet_01v8_lvt^2
let load = onoise_r.xsampler.xrsip1.rbody^2 + onoise_r.xsampler.xrsip1.rhead^2 + onoise_r.xsampler.xrsip2.rbody^2 + onoise_r.xsampler.xrsip2.rhead^2 + onoise_r.xsampler.xrsin1.rbody^2 + onoise_r.xsampler.xrsin1.rhead^2
let load = load + onoise_r.xsampler.xrsin2.rbody^2 + onoise_r.xsampler.xrsin2.rhead^2 + onoise_r.xsampler.xrtip.rbody^2 + onoise_r.xsampler.xrtip.rhead^2 + onoise_r.xsampler.xrtin.rbody^2 + onoise_r.xsampler.xrtin.rhead^2
let nf_phase1_db = 10*log10(total/((8/pi^2)*source))
let opamp_share_phase1 = (total - source - rin - rf - quad - load)/total
* poly resistors must show thermal noise
let rf_output_noise_nv = 1e9*sqrt(rf)
let rin_output_noise_nv = 1e9*sqrt(rin)
let output_noise_phase1_nv = 1e9*onoise_spectrum
print nf_phase1_db opamp_share_phase1 output_noise_phase1_nv rf_output_noise_nv rin_output_noise_nv
if rf_output_noise_nv <= 0
  echo "noise: Rf shows no noise"
end

* phase two: lon high
alter vlop dc = 0
alter vlon dc = $full_supply
noise v(ifp,ifn) vsource lin 1 2e6 2e6 1
setplot noise2
let total = onoise_spectrum^2
let source = onoise_rsp^2 + onoise_rsn^2
let rin = onoise_r.xtia.xrin1.rsky130_fd_pr__res_generic_po^2 + onoise_r.xtia.xrin2.rsky130_fd_pr__res_generic_po^2
let rf = onoise_r.xtia.xrf1.rbody^2 + onoise_r.xtia.xrf1.rhead^2 + onoise_r.xtia.xrf2.rbody^2 + onoise_r.xtia.xrf2.rhead^2
let quad = onoise.m.xquad.xmp1.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xquad.xmp2.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xquad.xmn1.msky130_fd_pr__nfet_01v8_lvt^2 + onoise.m.xquad.xmn2.msky130_fd_pr__nfet_01v8_lvt^2
let load = onoise_r.xsampler.xrsip1.rbody^2 + onoise_r.xsampler.xrsip1.rhead^2 + onoise_r.xsampler.xrsip2.rbody^2 + onoise_r.xsampler.xrsip2.rhead^2 + onoise_r.xsampler.xrsin1.rbody^2 + onoise_r.xsampler.xrsin1.rhead^2
let load = load + onoise_r.xsampler.xrsin2.rbody^2 + onoise_r.xsampler.xrsin2.rhead^2 + onoise_r.xsampler.xrtip.rbody^2 + onoise_r.xsampler.xrtip.rhead^2 + onoise_r.xsampler.xrtin.rbody^2 + onoise_r.xsampler.xrtin.rhead^2
let nf_phase2_db = 10*log10(total/((8/pi^2)*source))
let opamp_share_phase2 = (total - source - rin - rf - quad - load)/total
let output_noise_phase2_nv = 1e9*onoise_spectrum
print nf_phase2_db opamp_share_phase2 output_noise_phase2_nv

* worse phase
let nf_dsb_db = noise1.nf_phase1_db gt nf_phase2_db ? noise1.nf_phase1_db : nf_phase2_db
print nf_dsb_db
.endc

.end
