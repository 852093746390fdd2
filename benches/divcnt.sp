gated counter on the Q phase at the top band
.param fin=4.8e9 amp=0.25 ton=6n toff=26n

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
ibias vdd vbn 100u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* TANK-LIKE DRIVE
vtp stp 0 sin(1.8 {amp} {fin})
vtn stn 0 sin(1.8 {-amp} {fin})
rtp stp tp 150
rtn stn tn 150

* DIVIDER, CHAIN CELL AND COUNTER
xq tp tn i ib q qb vbn vdd 0 qdiv
x1 i ib 0 0 md1 o1 vbn vdd 0 div23_cml
xcnt q qb en rst c0 c1 c2 c3 c4 vbn vdd 0 divcnt
co1 o1 0 15f
cmd1 md1 0 2f
cc0 c0 0 5f
cc1 c1 0 5f
cc2 c2 0 5f
cc3 c3 0 5f
cc4 c4 0 5f

* GATE AND CLEAR
* The gate is open from ton to toff. The clear pulse at 44 ns checks that rst empties the count.
ven ens 0 pwl(0 0 {ton} 0 {ton+0.1n} {vdd} {toff} {vdd} {toff+0.1n} 0)
vrst rsts 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 44n 0 44.1n {vdd} 46n {vdd} 46.1n 0)
xben ens 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbrst rsts 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2

.ic v(xq.l1p)=1.7 v(xq.l1n)=1.3
.option method=trap
.tran 1p 48n 0 4p

.control
set num_threads=1
run
meas tran ton when v(en)=0.9 rise=1
meas tran toff when v(en)=0.9 fall=1
let k=1
let expected=0
let margin=1
let tq=0
while tq lt toff
  meas tran tq when v(q)=0.9 rise=$&k
  if (tq gt ton) and (tq lt toff)
    let expected=expected+1
  end
  let margin=min(margin,min(abs(tq-ton),abs(tq-toff)))
  let k=k+1
end
meas tran b0 find v(c0) at=40n
meas tran b1 find v(c1) at=40n
meas tran b2 find v(c2) at=40n
meas tran b3 find v(c3) at=40n
meas tran b4 find v(c4) at=40n
let count=(b0 gt 0.9)+2*(b1 gt 0.9)+4*(b2 gt 0.9)+8*(b3 gt 0.9)+16*(b4 gt 0.9)
let wrapped=expected-32*floor(expected/32)
let error=count-wrapped
meas tran r0 find v(c0) at=47n
meas tran r1 find v(c1) at=47n
meas tran r2 find v(c2) at=47n
meas tran r3 find v(c3) at=47n
meas tran r4 find v(c4) at=47n
let cleared=(r0 gt 0.9)+2*(r1 gt 0.9)+4*(r2 gt 0.9)+8*(r3 gt 0.9)+16*(r4 gt 0.9)
let margin_ps=margin*1e12
echo count_expected = $&expected
echo count_read = $&count
echo count_err = $&error
echo gate_edge_margin_ps = $&margin_ps
echo count_after_clear = $&cleared
* Quit here, or batch mode runs the .tran card a second time.
quit
.endc
.end
