quadrature divider at 4.6 and 4.8 GHz with the chain and counter as loads
.param fin=4.6e9 amp=0.25

* SUPPLIES AND BIAS
vddq vddq 0 {vdd}
vdd vdd 0 {vdd}
ibias vdd vbn 100u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* TANK-LIKE DRIVE
* 0.5 V peak per side around 1.8 V, 150 ohm per side like the loaded tank
vtp stp 0 sin(1.8 {amp} {fin})
vtn stn 0 sin(1.8 {-amp} {fin})
rtp stp tp 150
rtn stn tn 150

* DIVIDER AND LOADS
xq tp tn i ib q qb vbn vddq 0 qdiv
x1 i ib 0 0 md1 o1 vbn vdd 0 div23_cml
xcnt q qb 0 0 c0 c1 c2 c3 c4 vbn vdd 0 divcnt
co1 o1 0 15f
cmd1 md1 0 2f

.ic v(xq.l1p)=1.7 v(xq.l1n)=1.3
.option method=trap
.tran 1p 8n 0 2p

.control
set num_threads=1
foreach f 4.6e9 4.8e9
  alterparam fin=$f
  reset
  run
  meas tran t1 when v(i)=0.9 rise=10
  meas tran t2 when v(q)=0.9 rise=1 td=$&t1
  meas tran t3 when v(ib)=0.9 rise=1 td=$&t2
  meas tran t4 when v(qb)=0.9 rise=1 td=$&t3
  meas tran t5 when v(i)=0.9 rise=1 td=$&t4
  meas tran fi when v(i)=0.9 fall=1 td=$&t1
  meas tran fq when v(q)=0.9 fall=1 td=$&t2
  meas tran fib when v(ib)=0.9 fall=1 td=$&t3
  meas tran fqb when v(qb)=0.9 fall=1 td=$&t4
  meas tran iq avg i(vddq) from=4n to=8n
  meas tran vs find v(vddq) at=4n
  let period=t5-t1
  let s1=abs(t2-t1-period/4)
  let s2=abs(t3-t2-period/4)
  let s3=abs(t4-t3-period/4)
  let s4=abs(t5-t4-period/4)
  let spacing=max(max(s1,s2),max(s3,s4))*1e12
  let d1=abs((fi-t1)/period-0.5)
  let d2=abs((fq-t2)/period-0.5)
  let d3=abs((fib-t3)/period-0.5)
  let d4=abs((fqb-t4)/period-0.5)
  let duty=max(max(d1,d2),max(d3,d4))*100
  let power=-iq*vs*1e3
  let tag=floor($f/1e8+0.5)
  echo spacing_err_ps_$&tag = $&spacing
  echo duty_err_pct_$&tag = $&duty
  let current=-iq*1e3
  echo current_ma_$&tag = $&current
  echo power_mw_$&tag = $&power
end
* Quit here, or batch mode runs the .tran card a second time.
quit
.endc
.end
