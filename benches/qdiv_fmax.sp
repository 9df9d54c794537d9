qpll_qdiv fmax bench: input frequency stepped until the divider stops dividing by two in quadrature

.param fin=4g

* Clock as qpll_vcobuf gives it at tt in band 8 (its bench's first case, 4.93 GHz, divider load): clk_p
* swings from 0.644 to 0.930 V about a mean of 0.788 V, and each output looks back into 373 ohm (AC of the
* differential output at 10 MHz). The open-circuit amplitude is chosen so that the divider's own pins see
* that swing at 4.9 GHz. The same tt clock drives every corner.
.param clk_cm=0.788 clk_amp=0.27 clk_rout=373

* supply
vdd_dut vdd 0 {vdd}

* ibias_cml line at its nominal 204.8 uA at tt and at the ends of its range over the crossings (166.7 and
* 228.3 uA, qpll_bias schematic), shared as in the IP by the mirror diodes of qpll_vcobuf, qpll_qdiv and qpll_qbuf
.param line_ua=204.8
iline 0 ibias_cml dc {line_ua * 1e-6}
xvcobuf_diode ibias_cml ibias_cml 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xqbuf_diode ibias_cml ibias_cml 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
cwicml ibias_cml 0 80f

* differential clock through the buffer's output resistance
vclkp clkp_src 0 sin({clk_cm} {clk_amp} {fin})
vclkn clkn_src 0 sin({clk_cm} {-clk_amp} {fin})
rclkp clkp_src clk_p {clk_rout}
rclkn clkn_src clk_n {clk_rout}
cwclkp clk_p 0 10f
cwclkn clk_n 0 10f

* divider under test
xdut vdd 0 clk_p clk_n ibias_cml i_p i_n q_p q_n qpll_qdiv

* qpll_qbuf converter inputs, 25 fF each, are an estimate and not an instance: an AC run of the qbuf
* schematic at tt with its inputs driven differentially at 0.95 V, so the gates' Miller share is included
cqbuf_ip i_p 0 25f
cqbuf_in i_n 0 25f
cqbuf_qp q_p 0 25f
cqbuf_qn q_n 0 25f
cwip i_p 0 10f
cwin i_n 0 10f
cwqp q_p 0 10f
cwqn q_n 0 10f

* start the ring off its balanced state, which a noiseless simulation never leaves
.ic v(i_p)=1.1 v(i_n)=0.8

.control
set num_threads=1
let start = 1.5n
let stop = 3.5n
let f_first = 4.0
let f_coarse = 0.4
let f_fine = 0.1
let f_last = 10.0
let swing_min = 200
let lag_min = 80
let lag_max = 100

* Step the clock up in 400 MHz steps from 4 GHz to the first step that fails, then halve the step twice above
* the last pass, so fmax is found to 100 MHz. A failing window narrower than 400 MHz below the first failing
* step can go unseen.
foreach line_ua 166.7 204.8 228.3
  alterparam line_ua=$line_ua
  let f_ghz = f_first
  let f_step = f_coarse
  let refining = 0
  let fmax = 0

  while f_ghz < f_last + f_fine / 2
    let f_hz = f_ghz * 1e9
    alterparam fin=$&f_hz
    reset
    tran 1p $&stop 0 1p

    let vclk = v(clk_p) - v(clk_n)
    let vi = v(i_p) - v(i_n)
    let vq = v(q_p) - v(q_n)

    * preset each measure so that a failed one cannot pass on a stale value
    let clk_max = 0
    let clk_min = 0
    let i_max = 0
    let i_min = 0
    let q_max = 0
    let q_min = 0
    let i_first = -1
    let i_last = -1
    let q_first = -1
    let q_last = -1
    meas tran clk_max max vclk from=$&start to=$&stop > /dev/null
    meas tran clk_min min vclk from=$&start to=$&stop > /dev/null
    meas tran i_max max vi from=$&start to=$&stop > /dev/null
    meas tran i_min min vi from=$&start to=$&stop > /dev/null
    meas tran q_max max vq from=$&start to=$&stop > /dev/null
    meas tran q_min min vq from=$&start to=$&stop > /dev/null
    meas tran i_first when vi=0 rise=1 td=$&start > /dev/null
    meas tran i_last when vi=0 rise=3 td=$&start > /dev/null
    meas tran q_first when vq=0 rise=1 td=$&start > /dev/null
    meas tran q_last when vq=0 rise=3 td=$&start > /dev/null

    let clk_mv = 500 * (clk_max - clk_min)
    let i_mv = 500 * (i_max - i_min)
    let q_mv = 500 * (q_max - q_min)
    let swing = i_mv
    if q_mv < i_mv
      let swing = q_mv
    end

    * check the division over two output periods of I and of Q
    let ratio = 0
    let lag_deg = -1
    let passed = 0
    if (i_first < 0) | (i_last < 0) | (q_first < 0) | (q_last < 0)
      set verdict = "no output edges"
    else
      let period = (i_last - i_first) / 2
      let q_period = (q_last - q_first) / 2
      let ratio = period * f_hz
      let q_ratio = q_period * f_hz
      let lag_deg = 360 * (q_first - i_first) / period
      if lag_deg < 0
        let lag_deg = lag_deg + 360
      end
      if (abs(ratio - 2) gt 0.02) | (abs(q_ratio - 2) gt 0.02)
        set verdict = "does not divide by two"
      else
        if (lag_deg < lag_min) | (lag_deg > lag_max)
          set verdict = "I to Q out of bounds"
        else
          if swing < swing_min
            set verdict = "swing too small"
          else
            set verdict = "passes"
            let passed = 1
          end
        end
      end
    end
    echo "qdiv_fmax: line $line_ua uA, $&f_ghz GHz, clock $&clk_mv mV, ratio $&ratio, I to Q $&lag_deg deg, swing $&swing mV, $verdict"

    * go on in coarse steps while they pass, then halve the step above the last pass
    if passed = 1
      let fmax = f_ghz
    end
    if (passed = 0) & (refining = 0)
      if fmax = 0
        break
      end
      let refining = 1
    end
    if refining = 1
      let f_step = f_step / 2
      if f_step < 0.75 * f_fine
        break
      end
      let f_ghz = fmax + f_step
    else
      let f_ghz = f_ghz + f_step
    end
  end

  if fmax = 0
    echo "qdiv_fmax: line $line_ua uA, no step passed, not even the lowest"
  end
  if fmax > f_last - f_coarse / 2
    echo "qdiv_fmax: line $line_ua uA, every step passed, so fmax is at least the top of the sweep"
  end
  echo "qdiv_fmax: line $line_ua uA, fmax $&fmax GHz"
  echo "fmax_ghz = $&fmax"
end
.endc

.end
