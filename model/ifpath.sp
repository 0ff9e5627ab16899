tomix model: IF path gain, compression and noise, quad at the LO crossing
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/model/core.inc

* LO AT ITS CROSSING
rlop lop 0 50
rlon lon 0 50

* IF CURRENT
* It pushes into IFXP and pulls from IFXN, as a quad output current iif of minus twice its value.
iif ifxn ifxp dc 0 ac 0.5 sin(0 0 100meg)

* STEERING OF ONE QUAD HALF
* A second quad, fed at DP alone with a copy of the sink current, its gates split about the
* crossing level and its drains held at the loads' operating point. Its sweep gives the gate
* voltage over which a switching pair steers its tail current.
fdp dp2 0 vdp 1
idn dn2 0 1u
vsw sw 0 dc 0
blqp lqp2 0 v = (v(lqp) + v(lqn))/2 + v(sw)/2
blqn lqn2 0 v = (v(lqp) + v(lqn))/2 - v(sw)/2
bifp ifx2p 0 v = v(ifxp)
bifn ifx2n 0 v = v(ifxn)
vi2p ifx2p ifq2p 0
vi2n ifx2n ifq2n 0
xquad2 dp2 dn2 lqp2 lqn2 ifq2p ifq2n 0 tomix_quad

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

op
let sink_ua = 1e6*(i(vdp) + i(vdn))/2
echo "sink_ua = $&sink_ua"
let tail_ua = 1e6*i(vdp)
echo "tail_ua = $&tail_ua"

dc vsw -0.3 0.3 0.005
let isteer = i(vi2p) - i(vi2n)
wrdata steer.data isteer

* IF GAIN AT 5 TO 300 MHZ, WHERE BLOCKERS LAND
* Taken over the current that the load and followers receive, which leaves out what the quad
* draws at its crossing. When it switches, the quad is a cascode and its own current is in the quad run.
ac lin 60 5meg 300meg
let zif = mag(v(ifp) - v(ifn))/mag(i(vip) - i(vin) - 1)
wrdata if_ac.data zif

* Each device's share, written as a raw file because some of its names hold spaces
noise v(ifp, ifn) iif lin 1 100meg 100meg 1
setplot noise1
set filetype=ascii
write if_noise.raw all

* Compression at 100 MHz, one run per amplitude of iif
foreach amplitude 50u 250u 500u 750u
  alter @iif[sin] = [ 0 $amplitude 100meg ]
  tran 50p 100n 0 50p
  linearize v(ifp) v(ifn) i(vip) i(vin)
  let vif = v(ifp) - v(ifn)
  let iload = i(vip) - i(vin) - 2*$amplitude*sin(2*pi*100e6*time)
  wrdata if_tran_{$amplitude}.data vif iload
end
.endc
.end
