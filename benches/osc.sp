osc: LC oscillator bands, tuning and gains
.option method=trap

* SUPPLIES
vsup vdd 0 {vdd}
rrail vdd vdd_osc {rrail}

* OSCILLATOR AND COIL
xvco tp tn vint vprop b0 b1 b2 b3 b4 vdd_osc 0 vco
xcoil tp tn vdd_osc 0 coil

* QUADRATURE DIVIDER LOAD
xqdiv tp tn qi qib qq qqb vbn_cml vdd 0 qdiv
ibias vdd vbn_cml 100u
xmbias vbn_cml vbn_cml 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 pd=4.58 as=0.58 ps=4.58
cqi qi 0 10f
cqib qib 0 10f
cqq qq 0 10f
cqqb qqb 0 10f

* CONTROLS
vint_src vint 0 0.9
vprop_src vprop 0 0.9
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0

* The coil is a short in the initial solution, so these 5 mV also set about 4 mA in each half of the coil,
* which kicks the tank by about 0.1 V when released. Larger offsets start the tank at several volts.
.ic v(vdd_osc)={vdd} v(tp)={vdd+0.005} v(tn)={vdd-0.005}

.control
set num_threads=1
save v(tp) v(tn)

* RUN PLAN
let settle_cycles = 40
let count_cycles = 32
let f_floor = 3.6e9
let f_last = f_floor
let vhigh = @vsup[dc]
let f_middle = 4.7e9
let sweep_runs = 96
let nrun = 100
* The bench splits the runs between decks; the gain steps need the V_int = 0.9 V sweep before them.
compose run_list start=0 stop=99 step=1
compose vint_sweep values 0.45 0.9 1.35
compose vint_step values 0.85 0.95 0.9 0.9
compose vprop_step values 0.9 0.9 0.85 0.95
let band_list = 0*vector(nrun)
let vint_list = 0*vector(nrun)
let vprop_list = 0*vector(nrun)
let freq_list = 0*vector(nrun)
let middle_band = 16

let j = 0
while j < length(run_list)
  let k = run_list[j]

* pick the band nearest f_middle at V_int = 0.9 V for the gain steps
  if k = sweep_runs
    let best = 1e12
    let j = 0
    while j < 32
      let miss = abs(freq_list[32 + j] - f_middle)
      if miss < best
        let best = miss
        let middle_band = j
      end
      let j = j + 1
    end
  end

  if k < sweep_runs
    let band_now = k - 32*floor(k/32)
    let vint_now = vint_sweep[floor(k/32)]
    let vprop_now = 0.9
  else
    let band_now = middle_band
    let vint_now = vint_step[k - sweep_runs]
    let vprop_now = vprop_step[k - sweep_runs]
  end

  let bit0 = band_now - 2*floor(band_now/2)
  let bit1 = floor(band_now/2) - 2*floor(band_now/4)
  let bit2 = floor(band_now/4) - 2*floor(band_now/8)
  let bit3 = floor(band_now/8) - 2*floor(band_now/16)
  let bit4 = floor(band_now/16)
  alter vb0 dc = bit0*vhigh
  alter vb1 dc = bit1*vhigh
  alter vb2 dc = bit2*vhigh
  alter vb3 dc = bit3*vhigh
  alter vb4 dc = bit4*vhigh
  alter vint_src dc = vint_now
  alter vprop_src dc = vprop_now

* stop time from the last run, which is never slower than this one by a tenth
  if band_now = 0
    let f_last = f_floor
  end
  let tstop = (settle_cycles + count_cycles + 4)/(0.9*f_last)

* Same maximum step as the closed loop, because trap at 50 points a cycle runs the tank slow.
  tran 4.25p $&tstop 0 4.25p

  let vd = v(tp) - v(tn)
  let first_edge = settle_cycles
  let last_edge = settle_cycles + count_cycles
  meas tran t_first when vd=0 rise=$&first_edge
  meas tran t_last when vd=0 rise=$&last_edge
  let band_list[k] = band_now
  let vint_list[k] = vint_now
  let vprop_list[k] = vprop_now
  let freq_list[k] = count_cycles/(t_last - t_first)
  let f_last = freq_list[k]
  destroy
  let j = j + 1
end

* TABLE
setplot new
let run = vector(nrun)
let band = band_list
let vint = vint_list
let vprop = vprop_list
let freq = freq_list
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata bands.txt band vint vprop freq
let runs_here = length(run_list)
echo "osc_runs = $&runs_here"
.endc

.end
