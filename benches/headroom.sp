fessa headroom bench
* ----------------------------------------------------------------------------
* headroom.sp  amplifier saturation and lvt overdrive at the 1.2 V rail
* ----------------------------------------------------------------------------

.include ../cells/fessa_sa.spice
.include ../cells/fessa_bias.spice

* supplies
Vdd  vdd  0 {vdd}
Vpre vpre 0 {vpre}

* amplifier at balance, enabled and open
Vdl    dl     0 {vpre}
Vdlb   dlb    0 {vpre}
Vamp   amp_en 0 {vdd}
Vsae   sa_en  0 {vdd}
Vrst   rst_n  0 {vdd}
Xbias  vbias vdd 0 fessa_bias
Xsa    dl dlb amp_en sa_en rst_n vbias q vdd 0 fessa_sa
Cq     q 0 12f

* precharge and mux PMOS, fully on, 0.1 V of bitline swing
Vread         read 0 {vpre-0.1}
Xprecharge    read 0 vpre vpre sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xmux          read 0 vpre vpre sky130_fd_pr__pfet_01v8_lvt w=2.00 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
op

* saturation margin, Vds - Vdsat
let n1a = @m.xsa.xm1a.msky130_fd_pr__nfet_01v8[vds] - @m.xsa.xm1a.msky130_fd_pr__nfet_01v8[vdsat]
let n1b = @m.xsa.xm1b.msky130_fd_pr__nfet_01v8[vds] - @m.xsa.xm1b.msky130_fd_pr__nfet_01v8[vdsat]
let n2a = @m.xsa.xm2a.msky130_fd_pr__nfet_01v8[vds] - @m.xsa.xm2a.msky130_fd_pr__nfet_01v8[vdsat]
let n2b = @m.xsa.xm2b.msky130_fd_pr__nfet_01v8[vds] - @m.xsa.xm2b.msky130_fd_pr__nfet_01v8[vdsat]
let t5a = @m.xsa.xm5a.msky130_fd_pr__nfet_01v8[vds] - @m.xsa.xm5a.msky130_fd_pr__nfet_01v8[vdsat]
let t5b = @m.xsa.xm5b.msky130_fd_pr__nfet_01v8[vds] - @m.xsa.xm5b.msky130_fd_pr__nfet_01v8[vdsat]
let t5c = @m.xsa.xm5c.msky130_fd_pr__nfet_01v8[vds] - @m.xsa.xm5c.msky130_fd_pr__nfet_01v8[vdsat]
let t5d = @m.xsa.xm5d.msky130_fd_pr__nfet_01v8[vds] - @m.xsa.xm5d.msky130_fd_pr__nfet_01v8[vdsat]
let t5e = @m.xsa.xm5e.msky130_fd_pr__nfet_01v8[vds] - @m.xsa.xm5e.msky130_fd_pr__nfet_01v8[vdsat]
let p3a = abs(@m.xsa.xm3a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsa.xm3a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let p3b = abs(@m.xsa.xm3b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsa.xm3b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let p4a = abs(@m.xsa.xm4a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsa.xm4a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let p4b = abs(@m.xsa.xm4b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsa.xm4b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pair   = 1e3 * min(min(n1a, n1b), min(n2a, n2b))
let tail   = 1e3 * min(min(min(t5a, t5b), min(t5c, t5d)), t5e)
let mirror = 1e3 * min(min(p3a, p3b), min(p4a, p4b))
let margin = min(min(pair, tail), mirror)

* overdrive, Vsg - |Vth|
let pre = 1e3 * (abs(@m.xprecharge.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xprecharge.msky130_fd_pr__pfet_01v8_lvt[vth]))
let mux = 1e3 * (abs(@m.xmux.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xmux.msky130_fd_pr__pfet_01v8_lvt[vth]))

* operating point
let vov12 = 1e3 * (@m.xsa.xm1a.msky130_fd_pr__nfet_01v8[vgs] - @m.xsa.xm1a.msky130_fd_pr__nfet_01v8[vth])
let vov34 = 1e3 * (abs(@m.xsa.xm3a.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xsa.xm3a.msky130_fd_pr__pfet_01v8_lvt[vth]))
let tail_ua = 1e6 * (@m.xsa.xm5a.msky130_fd_pr__nfet_01v8[id] + @m.xsa.xm5b.msky130_fd_pr__nfet_01v8[id] + @m.xsa.xm5c.msky130_fd_pr__nfet_01v8[id] + @m.xsa.xm5d.msky130_fd_pr__nfet_01v8[id] + @m.xsa.xm5e.msky130_fd_pr__nfet_01v8[id])
let bias_ua = 1e6 * @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
let gm_ratio = (@m.xsa.xm3a.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xsa.xm3b.msky130_fd_pr__pfet_01v8_lvt[gm]) / (@m.xsa.xm1a.msky130_fd_pr__nfet_01v8[gm] + @m.xsa.xm1b.msky130_fd_pr__nfet_01v8[gm])

echo "saturation_margin_mv = $&margin"
echo "pair_margin_mv = $&pair"
echo "tail_margin_mv = $&tail"
echo "mirror_margin_mv = $&mirror"
echo "precharge_overdrive_mv = $&pre"
echo "mux_overdrive_mv = $&mux"
echo "vov12_mv = $&vov12"
echo "vov34_mv = $&vov34"
echo "tail_ua = $&tail_ua"
echo "bias_ua = $&bias_ua"
echo "gm34_over_gm12 = $&gm_ratio"
.endc

.end
