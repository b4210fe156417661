fessa headroom bench
* ----------------------------------------------------------------------------
* headroom.sp  amplifier saturation and lvt overdrive at the 1.2 V rail
* ----------------------------------------------------------------------------

.include ../cells/fessa_sa.spice
.include ../cells/fessa_bias.spice
.include ../cells/fessa_precharge.spice
.include ../cells/fessa_colmux.spice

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

* precharge cell, on, bl 0.1 V below vpre
* Each gate source sits between vpre and the gate, so its value is Vsg. blb
* follows bl, so the equalize PMOS carries nothing and the meter reads XM1 alone.
Vprecharge_gate vpre           pre_n           {vpre}
Vbl             bl_source      0               {vpre-0.1}
Vbl_meter       bl             bl_source       0
Vblb            blb            0               {vpre-0.1}
Xprecharge      bl blb pre_n vpre fessa_precharge

* column mux cell, column 0 selected, bl0 0.1 V below the data line
* col_n is held low, not at vdd, so that the write NMOS of column 0 is off and
* the meter reads XM1 alone. The column 1 devices it opens see no voltage.
Vmux_gate       vpre           mux_col         {vpre}
Vmux_col_n      mux_col_n      0               0
Vmux_data       mux_data       0               {vpre}
Vmux_bl0        mux_bl0_source 0               {vpre-0.1}
Vmux_meter      mux_bl0        mux_bl0_source  0
Xmux            mux_bl0 mux_data mux_data mux_data mux_col mux_col_n mux_data mux_data vpre 0 fessa_colmux

.control
set num_threads=1

* ============================================================================
* Precharge and mux overdrive
* ============================================================================
* Overdrive is Vsg in the read, vpre with the gate at 0 V, less the
* threshold by linear extrapolation at the read's 0.1 V of Vsd. The tangent
* to Id(Vsg) at peak gm meets zero current at Vth + Vsd/2. It reads only the
* bitline meters and needs no device size, so it holds whatever model and
* width the cells use.
* The sweeps start with the gate 0.6 V above vpre, because the precharge
* device conducts at 0 V of Vsg at fs, and end with it 1.2 V below ground, so
* that a regular-threshold device passes its peak gm at -40 C.

* precharge
dc Vprecharge_gate -0.6 2.4 0.005
let id    = i(Vbl_meter)
let gm    = deriv(id)
let vsg   = v(vpre) - v(pre_n)
let vsd   = v(vpre) - v(bl)
let index = 0
let peak  = 0
while index < length(gm)
  if gm[index] > gm[peak]
    let peak = index
  end
  let index = index + 1
end
let precharge_threshold_mv = 1e3 * (vsg[peak] - id[peak] / gm[peak] - vsd[peak] / 2)
let precharge_mv           = 1e3 * v(vpre)[0] - precharge_threshold_mv
set precharge_overdrive = $&precharge_mv
echo "precharge_threshold_mv = $&precharge_threshold_mv"

* mux
dc Vmux_gate -0.6 2.4 0.005
let id    = i(Vmux_meter)
let gm    = deriv(id)
let vsg   = v(vpre) - v(mux_col)
let vsd   = v(mux_data) - v(mux_bl0)
let index = 0
let peak  = 0
while index < length(gm)
  if gm[index] > gm[peak]
    let peak = index
  end
  let index = index + 1
end
let mux_threshold_mv = 1e3 * (vsg[peak] - id[peak] / gm[peak] - vsd[peak] / 2)
let mux_mv           = 1e3 * v(vpre)[0] - mux_threshold_mv
set mux_overdrive = $&mux_mv
echo "mux_threshold_mv = $&mux_threshold_mv"

* ============================================================================
* Amplifier
* ============================================================================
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
let p3a = abs(@m.xsa.xm3a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsa.xm3a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let p3b = abs(@m.xsa.xm3b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsa.xm3b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let p4a = abs(@m.xsa.xm4a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsa.xm4a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let p4b = abs(@m.xsa.xm4b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xsa.xm4b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let pair   = 1e3 * min(min(n1a, n1b), min(n2a, n2b))
let tail   = 1e3 * min(min(t5a, t5b), min(t5c, t5d))
let mirror = 1e3 * min(min(p3a, p3b), min(p4a, p4b))
let margin = min(min(pair, tail), mirror)

* operating point
let vov12 = 1e3 * (@m.xsa.xm1a.msky130_fd_pr__nfet_01v8[vgs] - @m.xsa.xm1a.msky130_fd_pr__nfet_01v8[vth])
let vov34 = 1e3 * (abs(@m.xsa.xm3a.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xsa.xm3a.msky130_fd_pr__pfet_01v8_lvt[vth]))
let tail_ua = 1e6 * (@m.xsa.xm5a.msky130_fd_pr__nfet_01v8[id] + @m.xsa.xm5b.msky130_fd_pr__nfet_01v8[id] + @m.xsa.xm5c.msky130_fd_pr__nfet_01v8[id] + @m.xsa.xm5d.msky130_fd_pr__nfet_01v8[id])
let switch_drop = 1e3 * (v(vdd) - v(xsa.vamp))
let bias_ua = 1e6 * @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
let gm_ratio = (@m.xsa.xm3a.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xsa.xm3b.msky130_fd_pr__pfet_01v8_lvt[gm]) / (@m.xsa.xm1a.msky130_fd_pr__nfet_01v8[gm] + @m.xsa.xm1b.msky130_fd_pr__nfet_01v8[gm])

echo "saturation_margin_mv = $&margin"
echo "pair_margin_mv = $&pair"
echo "tail_margin_mv = $&tail"
echo "mirror_margin_mv = $&mirror"
echo "precharge_overdrive_mv = $precharge_overdrive"
echo "mux_overdrive_mv = $mux_overdrive"
echo "vov12_mv = $&vov12"
echo "vov34_mv = $&vov34"
echo "tail_ua = $&tail_ua"
echo "switch_drop_mv = $&switch_drop"
echo "bias_ua = $&bias_ua"
echo "gm34_over_gm12 = $&gm_ratio"
.endc

.end
