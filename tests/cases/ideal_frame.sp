ideal frame known-answer deck
* ==========================================================================
* ideal_frame.sp : ideal current into an ideal capacitor over a frame
* ==========================================================================
* The records carry the columns of the channel benches, so the same window
* measurement reads them. The expected step is I T / C, with T = 8 us from
* the fall of rst to the fall of sel and C = 1.5 pF.

* controls, reset until 10 us, integration to 18 us, held until 20 us
Vrst  rst  0  PWL(0 1.2  10u 1.2  10.001u 0)
Vsel  sel  0  PWL(0 0  1u 0  1.001u 1.2  18u 1.2  18.001u 0)

* photocurrent, steered onto cap while sel is high
Iph   0    ph   100n
Vph   ph   0    0
Bin   0    cap  I = i(vph) * v(sel) / 1.2

* integration capacitor, reset switch and charge probe
Cint  cap  capb  1.5p
Srst  cap  capb  rst 0  reset_switch
Vcapb capb 0     0
.model reset_switch sw vt=0.6 vh=0 ron=1 roff=1e15

* follower with its level shift
Eout  out  shift cap 0 1
Vout  shift 0    0.7

.options reltol=1e-6 abstol=1e-18
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(out) v(rst) v(sel) i(vcapb)

let currents = vector(3)
let currents[0] = 5n
let currents[1] = 100n
let currents[2] = 220n

let k = 0
while k < 3
  let current_now = currents[k]
  set current_text = $&current_now
  set record = ideal_frame_{$&k}.dat
  alter iph dc = $current_text
  tran 10n 20u
  let iph = 0 * time + @iph[dc]
  wrdata $record v(out) v(rst) v(sel) i(vcapb) iph
  destroy $curplot
  let k = k + 1
end
.endc
.end
