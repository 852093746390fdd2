qdiv: quadrature spacing of the drawn divider alone at 4.60 and 4.80 GHz
.param fin_10mhz=460 fin={fin_10mhz*1e7}

* TANK DRIVE
* The smallest tank swing is 0.382 V peak differential, at ss in band 13 with V_int = 0.9 V (4.58 GHz),
* against 0.54 V at tt and 0.76 V at ff near 4.6 GHz. The common mode sits 5 to 9 mV under vdd at every
* corner. Both come from 16 ns transients of the oscillator bench's circuit (oscillator, coil, the divider's
* schematic as load) in the bands nearest 4.6 and 4.8 GHz at each corner.
.param swing=0.191 common={vdd-0.007}
* A 150 ohm source per side stands in for the tank's output resistance, which is not measured here.
vtp stp 0 sin({common} {swing} {fin})
vtn stn 0 sin({common} {-swing} {fin})
rtp stp tp 150
rtn stn tn 150

* SUPPLY AND BIAS
* The loop's bias sets the tails. It is not drawn, so it can't run in this configuration, and its CML
* reference stands here as a current. The bias bench's schematic gives 98, 96 and 100 uA at tt, ss and ff,
* which the default stands for, and 66 uA at ss and -40 C and 136 uA at ff, 125 C and 1.71 V, which the
* crossing rows set through icml. A row's parameters are repeated at the end of the deck by signoff,
* and the last .param of a name wins, so a row's value replaces this default.
.param icml=100u
vdd vdd 0 {vdd}
ibias vdd vbn {icml}
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* DIVIDER AND EQUAL LOADS
xdut tp tn i ib q qb vbn vdd 0 qdiv
ci i 0 10f
cib ib 0 10f
cq q 0 10f
cqb qb 0 10f

.option method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(i) v(ib) v(q) v(qb)

* 70 output cycles at 200 points a cycle of the input. The outputs take up to 12 cycles to start (the
* schematic at ss), and the last 30 are measured.
foreach tag 460 480
  alterparam fin_10mhz=$tag
  reset
  let f = $tag*1e7
  let step = 1/(200*f)
  let stop = 2*70/f
  tran $&step $&stop 0 $&step
  wrdata qdiv_$tag v(i) v(ib) v(q) v(qb)
  destroy all
end
quit
.endc

.end
