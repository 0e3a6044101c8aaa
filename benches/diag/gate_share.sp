* gate_share: the share of W L Cox that a latch input node sees, at tt, 27 C, from the kit's models
* The hand estimate of keep (mesial_strobe/figures.py, keep_by_charge_sharing) needs two numbers at
* the bias of a swap edge, when SAE is low and TAIL has been reset to VDDS:
*   gate_share_in      cgg / (W L Cox) of the input pair device (nfet_01v8_lvt 3 x 0.5 um): gate,
*                      drain and source at 1.0 V, body at 0. The device is off, so the gate sees its
*                      overlaps and the depletion charge, not a channel.
*   channel_share_sw   -(cgs + cgd) / (W L Cox) of a swap switch (pfet_01v8_lvt 3 x 0.5 um) that is
*                      on: gate at 0, channel and n-well at 1.0 V. This is the channel charge per volt
*                      that the switch carries and splits between its two sides as it opens.
* Cox = 8.32 fF/um^2 (toxe 4.148 nm). Run: ngspice -b benches/diag/gate_share.sp (needs PDK_ROOT).

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

VIN IN 0 1.0
VREF REF 0 1.0
XIN REF IN REF 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5

VG G 0 0
XSW REF G REF REF sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5

.control
op
let cox_f = 3 * 0.5 * 8.32e-15
let gate_share_in = @m.xin.msky130_fd_pr__nfet_01v8_lvt[cgg] / cox_f
let channel_share_sw = -(@m.xsw.msky130_fd_pr__pfet_01v8_lvt[cgs] + @m.xsw.msky130_fd_pr__pfet_01v8_lvt[cgd]) / cox_f
print gate_share_in channel_share_sw
.endc
.end
