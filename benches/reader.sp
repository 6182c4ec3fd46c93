reader: the modulator load and its read-out on a known held level (row reader)
.include benches/lib/clocks.spice
.include benches/lib/modload.spice

vsup vdd 0 pwl(0 0 0.5u {vdd})
xclk ck ckb 0 clksrc
* +300 mV held for three periods, then -300 mV, so a sign or a swapped pair shows
vop outp 0 pwl(0 {vdd/2+0.15} 5.5u {vdd/2+0.15} 5.51u {vdd/2-0.15})
von outn 0 pwl(0 {vdd/2-0.15} 5.5u {vdd/2-0.15} 5.51u {vdd/2+0.15})
xload outp outn heldp heldn ck vdd 0 modload

.tran 0.5n 9.5u
.save v(heldp) v(heldn) v(outp) v(outn) v(ck) v(vdd) v(xload.rst) v(xload.en)

.control
set num_threads=1
run
let held = v(heldp) - v(heldn)
meas tran read1 find held at=5.05u
meas tran read2 find held at=9.05u
let e1 = abs(read1 - 0.3) / 0.3 * 100
let e2 = abs(read2 + 0.3) / 0.3 * 100
let ev = vector(2)
let ev[0] = e1
let ev[1] = e2
let err = vecmax(ev)
* reset start, track enable after the reset, and the reset's residue, on the period from 7 us
let ckx = v(ck) - 0.5 * v(vdd)
let rstx = v(xload.rst) - 0.5 * v(vdd)
let enx = v(xload.en) - 0.5 * v(vdd)
meas tran tck when ckx=0 rise=1 td=6.5u
meas tran trst when rstx=0 rise=1 td=6.5u
meas tran trstf when rstx=0 fall=1 td=7.5u
meas tran tenr when enx=0 rise=1 td=7.5u
let dres = v(heldp) - 0.5 * v(vdd)
meas tran hres find dres at=7.99u
let rdly = (trst - tck) * 1e9
let tgap = (tenr - trstf) * 1e9
let hresmv = hres * 1e3
echo "reset_delay_ns = $&rdly"
echo "track_after_reset_ns = $&tgap"
echo "reset_residue_mv = $&hresmv"
echo "read_pos_v = $&read1"
echo "read_neg_v = $&read2"
echo "err_pct = $&err"
.endc
.end
