qpll loop on behavioural blocks, phase step from 125 ps
* Plan loop numbers: 150 MHz reference, N = 32, Kp 1.0 GHz/V with Ip 100 uA into
* 4 kohm to vrest and 3.3 pF, Ki 200 MHz/V with Ii 100 uA into 20 pF (fc 2 MHz).

.param vsupply=1.2 fref=150e6 tref={1/fref} ndiv=32 f0={ndiv*fref}
.param kp=1.0e9 ki=200e6 ip=100u ii=100u
.param tfirst=1n lag=125p tstop=1u

.func high(x) {0.5*(1+tanh((x-vsupply/2)/0.03))}

* reference through 50 ohm, 30 ps edges
vref ref_src 0 PULSE(0 {vsupply} {tfirst-15p} 30p 30p {tref/2-30p} {tref})
rref ref_src ref_clk 50
cref ref_clk 0 20f

* oscillator phase as the feedback edge lead in ns, so fb lags while it is negative
bvco 0 lead I = (kp*(v(vfine)-0.6) + ki*(v(vint)-0.6))/f0
clead lead 0 1n
rlead lead 0 1e15

* divide by 32 from the oscillator phase
bfb fb_clk 0 V = {vsupply/2}*(1 + tanh(50*sin(2*pi*(fref*(time-tfirst) + v(lead)*1e-9*fref))))

* tri-state PFD: edge pulses set up and dn, both high clears them after the reset delay
rrefd ref_clk refd 1k
crefd refd 0 40f
rfbd fb_clk fbd 1k
cfbd fbd 0 40f
bup 0 up I = 5m*(high(v(ref_clk))*(1-high(v(refd)))*(1-high(v(resetd)))*({vsupply}-v(up)) - high(v(resetd))*v(up))
cup up 0 10f
rup up 0 1e9
bdn 0 dn I = 5m*(high(v(fb_clk))*(1-high(v(fbd)))*(1-high(v(resetd)))*({vsupply}-v(dn)) - high(v(resetd))*v(dn))
cdn dn 0 10f
rdn dn 0 1e9
breset reset 0 V = {vsupply}*high(v(up))*high(v(dn))
rreset reset resetd 1k
creset resetd 0 100f

* proportional and integral pumps
bprop 0 vfine I = ip*(v(up)-v(dn))/vsupply
bint 0 vint I = ii*(v(up)-v(dn))/vsupply

* filter: R to the buffered vrest, Cp, and C
vrest vrest 0 0.6
rfilter vfine vrest 4k
cp vfine 0 3.3p
cint vint 0 20p
rint vint 0 1e12

.ic v(lead)={-lag/1n} v(vint)=0.6 v(vfine)=0.6

.options method=trap reltol=1e-4
.control
set num_threads=1
set numdgt=10
tran 4p 1u 0 4p

* pair each reference edge with the feedback edge of the same cycle
let tref = 1/150e6
let nedges = floor((1u - 1n - tref/2)/tref) + 1
let errors = vector(nedges)
let k = 1
while k <= nedges
  let skew = -1
  meas tran skew trig v(ref_clk) val=0.6 rise=$&k targ v(fb_clk) val=0.6 rise=$&k > /dev/null
  if skew = -1
    echo "loop_behavioural: edge $&k not found"
    quit 1
  end
  let errors[k-1] = skew*1e12
  let k = k + 1
end

* largest error of the last ten cycles
let last = abs(errors[nedges-10,nedges-1])
let phase_error = vecmax(last)
let initial_error = errors[0]
echo "phase_error_ps = $&phase_error"
echo "initial_error_ps = $&initial_error"
quit 0
.endc
.end
