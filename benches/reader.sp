reader: the modulator load and its read-out on a known held level (row reader)
* outp, outn come from ideal sources at vdd/2 +- 150 mV: +300 mV differential for the first three
* clock periods, then -300 mV (swapped at 5.5 us, while ck is high and the load holds) for the
* last two, so a sign or a swapped pair shows. The load (benches/lib/modload.spice) tracks while ck
* is low and holds from ck's rising edge; the held difference is read, as every bench reads it, at
* ck rise + 50 ns: at 5.05 us (expect +0.300 V) and at 9.05 us (expect -0.300 V).
* err_pct = the larger |read - known| / |known|, in %. A read after the reset (a reset that starts
* at ck rise) returns ~0 V and gives ~100 %.
* Also printed (not rows), on the period from 7 us: the reset's start after ck's mid-rise, the time
* from the reset's end to the track switch's enable, and the held node's distance from vdd/2 at
* the end of the reset.
.include benches/lib/clocks.spice
.include benches/lib/modload.spice

vsup vdd 0 pwl(0 0 0.5u {vdd})
xclk ck ckb 0 clksrc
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
