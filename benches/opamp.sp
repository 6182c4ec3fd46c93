* opamp: each op-amp device's inversion level and drain voltage, open-loop gain, in unity feedback
.param vd=0
vdd vdd 0 {vdd}
xb vbp vdd 0 bias
xa inp inn outp outn vbp cmc vdd 0 invamp
xc outp outn cmc vdd 0 cmfb

* unity feedback at DC through lf, the outputs vd apart; ac through cf
vofp outn fbp dc {-vd/2}
vofn outp fbn dc {vd/2}
lfp fbp inp 1e9
lfn fbn inn 1e9
cip inp aip 1
cin inn ain 1
vaip aip 0 dc 0 ac 0.5
vain ain 0 dc 0 ac -0.5

* the auto-zero load of stage 2, the largest
clp outp 0 0.8p
cln outn 0 0.8p

* start near mid-supply
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2} v(cmc)={vdd*0.4}
* the temperature in kelvin, for UT
btk tk 0 v = temper + 273.15
.csparam vdd_c={vdd}
.control
set num_threads=1
op

* regime: gm*UT/id is ~0.7 in weak inversion and falls toward strong inversion
let ut_c = 8.617e-5*v(tk)
foreach d mtn mn1 mdn1 mcn1
    let id_a = abs(@m.xa.x{$d}.msky130_fd_pr__nfet_01v8_lvt[id])
    let id_ua = id_a*1e6
    let gmut = @m.xa.x{$d}.msky130_fd_pr__nfet_01v8_lvt[gm]*ut_c/(id_a + 1e-15)
    let vds_mv = abs(@m.xa.x{$d}.msky130_fd_pr__nfet_01v8_lvt[vds])*1e3
    let vdsat_mv = abs(@m.xa.x{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1e3
    echo "$d: id_ua $&id_ua gm_ut_over_id $&gmut vds_mv $&vds_mv vdsat_mv $&vdsat_mv"
end
foreach d mtp mp1 mdp1 mcp1
    let id_a = abs(@m.xa.x{$d}.msky130_fd_pr__pfet_01v8_lvt[id])
    let id_ua = id_a*1e6
    let gmut = @m.xa.x{$d}.msky130_fd_pr__pfet_01v8_lvt[gm]*ut_c/(id_a + 1e-15)
    let vds_mv = abs(@m.xa.x{$d}.msky130_fd_pr__pfet_01v8_lvt[vds])*1e3
    let vdsat_mv = abs(@m.xa.x{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat])*1e3
    echo "$d: id_ua $&id_ua gm_ut_over_id $&gmut vds_mv $&vds_mv vdsat_mv $&vdsat_mv"
end
let i_op_ua = abs(@m.xa.xmtp.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let out_cm_mv = ((v(outp) + v(outn))/2 - vdd_c/2)*1e3
echo "i_op_ua = $&i_op_ua"
echo "out_cm_mv = $&out_cm_mv"

* gain at DC, unity-gain frequency and margin with beta = 1
ac dec 20 10 1g
let a_db = vdb(outp,outn) - vdb(inp,inn)
let ph = 180/pi*cph((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac a0_db find a_db at=10
meas ac ugb_hz when a_db=0
meas ac ph_ugb find ph when a_db=0
let ugb_mhz = ugb_hz/1e6
let pm_az_deg = 180 + ph_ugb
echo "ugb_mhz = $&ugb_mhz"
echo "pm_az_deg = $&pm_az_deg"
.endc
.end
