* haaf-match core bench: one word and its dummy on the drawn core, searched with a one-bit mismatch and a match
* written by hand after the word bench: three searches (bit 7 wrong, the stored word, bit 7 wrong again), no threshold probe, and no match-line wire loads, which the drawn rows carry themselves
.include ../spice/wires.spice
.include ../netlist/tcam_cmp.spice
.include ../netlist/match_row.spice
.include ../netlist/ml_delay.spice
.include ../netlist/ml_bias.spice
.include ../netlist/ctrl.spice

* defaults for a run by hand; the corner's values come later and win
.param vdd=1.2 vddc=0.8

vddc vddc 0 {vddc}
vdd vdd 0 {vdd}

* clock and operation through 500 ohm
vclk clk_in 0 pwl(0.0000n 0 2.0000n 0 2.0600n {vdd} 4.5000n {vdd} 4.5600n 0 7.0000n 0 7.0600n {vdd} 9.5000n {vdd} 9.5600n 0 12.0000n 0 12.0600n {vdd} 14.5000n {vdd} 14.5600n 0 17.0000n 0 17.0600n {vdd} 19.5000n {vdd} 19.5600n 0)
rclk clk_in clk 500
vsearch search_in 0 pwl(0.0000n 0 0.5000n 0 0.5600n {vdd} 12.2000n {vdd} 12.2600n 0)
rsearch search_in search 500

* search lines from the bench, switching before eval as the drivers would
xctrl clk search 0 0 mloff 0 0 0 0 men menb lp lpb eval evalb wlen preb wen ren renb at0 at1 at2 at3 ab0 ab1 ab2 ab3 vdd 0 ctrl
cmen men 0 40f
cmenb menb 0 40f
clp lp 0 40f
clpb lpb 0 40f
vsl0 sl0_in 0 pwl(0.0000n 0 2.3000n 0 2.3600n {vdd})
rsl0 sl0_in sl0 500
vslb0 slb0_in 0 pwl(0.0000n 0)
rslb0 slb0_in slb0 500
xslwire0 sl0 slb0 vddc vddc 0 sl_wire
csl0 sl0 0 4.5f
cslb0 slb0 0 4.5f
vsl1 sl1_in 0 pwl(0.0000n 0 2.3000n 0 2.3600n {vdd})
rsl1 sl1_in sl1 500
vslb1 slb1_in 0 pwl(0.0000n 0)
rslb1 slb1_in slb1 500
xslwire1 sl1 slb1 vddc vddc 0 sl_wire
csl1 sl1 0 4.5f
cslb1 slb1 0 4.5f
vsl2 sl2_in 0 pwl(0.0000n 0)
rsl2 sl2_in sl2 500
vslb2 slb2_in 0 pwl(0.0000n 0 2.3000n 0 2.3600n {vdd})
rslb2 slb2_in slb2 500
xslwire2 sl2 slb2 vddc vddc 0 sl_wire
csl2 sl2 0 4.5f
cslb2 slb2 0 4.5f
vsl3 sl3_in 0 pwl(0.0000n 0)
rsl3 sl3_in sl3 500
vslb3 slb3_in 0 pwl(0.0000n 0 2.3000n 0 2.3600n {vdd})
rslb3 slb3_in slb3 500
xslwire3 sl3 slb3 vddc vddc 0 sl_wire
csl3 sl3 0 4.5f
cslb3 slb3 0 4.5f
vsl4 sl4_in 0 pwl(0.0000n 0)
rsl4 sl4_in sl4 500
vslb4 slb4_in 0 pwl(0.0000n 0 2.3000n 0 2.3600n {vdd})
rslb4 slb4_in slb4 500
xslwire4 sl4 slb4 vddc vddc 0 sl_wire
csl4 sl4 0 4.5f
cslb4 slb4 0 4.5f
vsl5 sl5_in 0 pwl(0.0000n 0)
rsl5 sl5_in sl5 500
vslb5 slb5_in 0 pwl(0.0000n 0 2.3000n 0 2.3600n {vdd})
rslb5 slb5_in slb5 500
xslwire5 sl5 slb5 vddc vddc 0 sl_wire
csl5 sl5 0 4.5f
cslb5 slb5 0 4.5f
vsl6 sl6_in 0 pwl(0.0000n 0 2.3000n 0 2.3600n {vdd})
rsl6 sl6_in sl6 500
vslb6 slb6_in 0 pwl(0.0000n 0)
rslb6 slb6_in slb6 500
xslwire6 sl6 slb6 vddc vddc 0 sl_wire
csl6 sl6 0 4.5f
cslb6 slb6 0 4.5f
vsl7 sl7_in 0 pwl(0.0000n 0 7.3000n 0 7.3600n {vdd} 12.3000n {vdd} 12.3600n 0)
rsl7 sl7_in sl7 500
vslb7 slb7_in 0 pwl(0.0000n 0 2.3000n 0 2.3600n {vdd} 7.3000n {vdd} 7.3600n 0 12.3000n 0 12.3600n {vdd})
rslb7 slb7_in slb7 500
xslwire7 sl7 slb7 vddc vddc 0 sl_wire
csl7 sl7 0 4.5f
cslb7 slb7 0 4.5f
vsl8 sl8_in 0 pwl(0.0000n 0 2.3000n 0 2.3600n {vdd})
rsl8 sl8_in sl8 500
vslb8 slb8_in 0 pwl(0.0000n 0)
rslb8 slb8_in slb8 500
xslwire8 sl8 slb8 vddc vddc 0 sl_wire
csl8 sl8 0 4.5f
cslb8 slb8 0 4.5f
vsl9 sl9_in 0 pwl(0.0000n 0)
rsl9 sl9_in sl9 500
vslb9 slb9_in 0 pwl(0.0000n 0 2.3000n 0 2.3600n {vdd})
rslb9 slb9_in slb9 500
xslwire9 sl9 slb9 vddc vddc 0 sl_wire
csl9 sl9 0 4.5f
cslb9 slb9 0 4.5f
vsl10 sl10_in 0 pwl(0.0000n 0 2.3000n 0 2.3600n {vdd})
rsl10 sl10_in sl10 500
vslb10 slb10_in 0 pwl(0.0000n 0)
rslb10 slb10_in slb10 500
xslwire10 sl10 slb10 vddc vddc 0 sl_wire
csl10 sl10 0 4.5f
cslb10 slb10 0 4.5f
vsl11 sl11_in 0 pwl(0.0000n 0)
rsl11 sl11_in sl11 500
vslb11 slb11_in 0 pwl(0.0000n 0 2.3000n 0 2.3600n {vdd})
rslb11 slb11_in slb11 500
xslwire11 sl11 slb11 vddc vddc 0 sl_wire
csl11 sl11 0 4.5f
cslb11 slb11 0 4.5f
vsl12 sl12_in 0 pwl(0.0000n 0)
rsl12 sl12_in sl12 500
vslb12 slb12_in 0 pwl(0.0000n 0 2.3000n 0 2.3600n {vdd})
rslb12 slb12_in slb12 500
xslwire12 sl12 slb12 vddc vddc 0 sl_wire
csl12 sl12 0 4.5f
cslb12 slb12 0 4.5f
vsl13 sl13_in 0 pwl(0.0000n 0 2.3000n 0 2.3600n {vdd})
rsl13 sl13_in sl13 500
vslb13 slb13_in 0 pwl(0.0000n 0)
rslb13 slb13_in slb13 500
xslwire13 sl13 slb13 vddc vddc 0 sl_wire
csl13 sl13 0 4.5f
cslb13 slb13 0 4.5f
vsl14 sl14_in 0 pwl(0.0000n 0)
rsl14 sl14_in sl14 500
vslb14 slb14_in 0 pwl(0.0000n 0 2.3000n 0 2.3600n {vdd})
rslb14 slb14_in slb14 500
xslwire14 sl14 slb14 vddc vddc 0 sl_wire
csl14 sl14 0 4.5f
cslb14 slb14 0 4.5f
vsl15 sl15_in 0 pwl(0.0000n 0 2.3000n 0 2.3600n {vdd})
rsl15 sl15_in sl15 500
vslb15 slb15_in 0 pwl(0.0000n 0)
rslb15 slb15_in slb15 500
xslwire15 sl15 slb15 vddc vddc 0 sl_wire
csl15 sl15 0 4.5f
cslb15 slb15 0 4.5f

* the word, its dummy, bias and delay element
xword ml match hit sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 vddc vddc 0 0 0 0 vddc vddc vddc 0 vddc 0 0 vddc 0 vddc 0 0 vddc vddc vddc vddc 0 0 0 vddc 0 vddc vddc 0 vddc 0 vbp evalb mloff vdd 0 match_row
cmatch match 0 5f
xdummy dml dmatch dhit sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vbp evalb mloff vdd 0 match_row
xdelay dhit mloff vdd 0 ml_delay
xbias vbp vdd vddc 0 ml_bias

* copies of a row's source path, standing for the 15 rows that this bench leaves out
.subckt row_source_load vbp evalb mloff vdd vddc vss
xswitch top enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xsource ml vbp top vdd sg13_lv_pmos w=3u l=0.5u ng=3 m=1
xreset ml evalb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xnorpa norm evalb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xnorpb en mloff norm vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xnorna en evalb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xnornb en mloff vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xenbp enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xenbn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xtop ml vdd mid vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xbottom mid vddc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
cline ml vss 30f
.ends
xload0 vbp evalb mloff vdd vddc 0 row_source_load
xload1 vbp evalb mloff vdd vddc 0 row_source_load
xload2 vbp evalb mloff vdd vddc 0 row_source_load
xload3 vbp evalb mloff vdd vddc 0 row_source_load
xload4 vbp evalb mloff vdd vddc 0 row_source_load
xload5 vbp evalb mloff vdd vddc 0 row_source_load
xload6 vbp evalb mloff vdd vddc 0 row_source_load
xload7 vbp evalb mloff vdd vddc 0 row_source_load
xload8 vbp evalb mloff vdd vddc 0 row_source_load
xload9 vbp evalb mloff vdd vddc 0 row_source_load
xload10 vbp evalb mloff vdd vddc 0 row_source_load
xload11 vbp evalb mloff vdd vddc 0 row_source_load
xload12 vbp evalb mloff vdd vddc 0 row_source_load
xload13 vbp evalb mloff vdd vddc 0 row_source_load
xload14 vbp evalb mloff vdd vddc 0 row_source_load

.ic v(xctrl.search_pending)=0 v(xctrl.write_pending)=0 v(xctrl.read_pending)=0 v(xctrl.eval_state)=0 v(mloff)=0

.option method=gear reltol=2e-3
.tran 10p 22.000n

.control
optran 0 0 1 1n 400n 0
save v(vdd) v(sl7) v(eval) v(mloff) v(match)
run
let half = v(vdd)[0] / 2
* the matching search: its bit 7 line rises
meas tran edge when v(sl7)=$&half rise=1 td=7.0n
meas tran match_rise when v(match)=$&half rise=1 td=$&edge
meas tran mloff_rise when v(mloff)=$&half rise=1 td=$&edge
let done = match_rise
if mloff_rise gt match_rise
  let done = mloff_rise
end
let delay_ns = (done - edge) * 1e9
* match output before each next search: low, high, low
meas tran first find v(match) at=6.95n
meas tran second find v(match) at=11.95n
meas tran third find v(match) at=16.95n
let match_errors = (first gt half) + (second lt half) + (third gt half)
print delay_ns match_errors
.endc
.end
