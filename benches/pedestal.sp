Pedestal after trim
.option klu xtrtol=7 noinit

.include $ROOT/benches/backend_fixture.inc

* controller outputs in place of the controller
* TRACK falls and RUN rises together at t0 = 300 ns, with the 80 ps edges of
* the controller's output bridges. The search below alters the DC levels.
VTRK TRACKA 0 PWL(0 {vdd} 0.3u {vdd} 0.30008u 0)
VRUN RUNA 0 PWL(0 0 0.3u 0 0.30008u {vdd})
VPRE PRECHA 0 DC 0
VPLQ POLQA 0 DC 0
VTQ4 TQA4 0 DC 0
VTQ3 TQA3 0 DC 0
VTQ2 TQA2 0 DC 0
VTQ1 TQA1 0 DC 0
VTQ0 TQA0 0 DC 0

.csparam vdd_level={vdd}

.control
save v(cmp)

* Count as the controller's RUNDOWN state does, with T = 10 ns. RUN rises on
* clock edge E0 at t0, here the start of the RUN source's edge. The two-stage
* synchroniser sees a comparator change in (E[j-1], E[j]] at E[j+2], where
* the count stops at j + 1, so code = ceil((t_cmp - t0)/T) + 1 - COUNT_LAG,
* with the lag of rtl/channel_ctrl.sv. The code is 0 (UNF) when the
* comparator is already past its threshold at t0 or changes within the lag.
* The bridges and kit buffers on the clock, RUN and CMP paths add about 0.1
* to 0.3 ns, which is ignored.
let period_ns = 10
let count_lag = 35
let vd = vdd_level
let threshold = vd/2
let t0 = 0.3u
let t_stop = 1.1u

* Every trial starts from the operating point, where VBL has settled, so
* PRECH stays low. A precharge before the trial would leave VBL relaxing by
* about 3 mV with a 3 us time constant through the rundown.

* untrimmed codes, the choice at the typical corner
let untrimmed = vector(2)
let untrimmed[0] = 15
let untrimmed[1] = 16

* Search in step, the trim code for electrons and 31 - code for holes, so the
* pedestal rises with step in both polarities. The second trial jumps by the
* steps that 1.2 LSB per step predicts, then the search walks one step
* towards 8 until it reaches a step already tried.
let polarity = 0
let max_trials = 10

* Create the vectors that the search carries here, in the constants plot,
* because destroy removes every vector made while a trial's plot is current.
let measured = vector(32)
let code = 0
let next = 0

repeat 2
  let measured = vector(32)*0 - 1
  let step = untrimmed[polarity] + polarity*(31 - 2*untrimmed[polarity])
  let trial = 0
  let polq_level = polarity*vd
  alter vplq dc = $&polq_level
  if polarity eq 0
    set side = e
  else
    set side = h
  end

  repeat $&max_trials
    let trial = trial + 1

    * set the trim bits
    let trim = step + polarity*(31 - 2*step)
    let level4 = (floor(trim/16) - 2*floor(trim/32))*vd
    let level3 = (floor(trim/8) - 2*floor(trim/16))*vd
    let level2 = (floor(trim/4) - 2*floor(trim/8))*vd
    let level1 = (floor(trim/2) - 2*floor(trim/4))*vd
    let level0 = (trim - 2*floor(trim/2))*vd
    alter vtq4 dc = $&level4
    alter vtq3 dc = $&level3
    alter vtq2 dc = $&level2
    alter vtq1 dc = $&level1
    alter vtq0 dc = $&level0

    * run the trial, 800 ns past t0 and beyond the reach of the trim
    tran 1n $&t_stop 0 2n

    * find the comparator side at t0, a breakpoint and so a time point
    let points = length(time)
    let index = vector(points)
    let i0 = vecmax((time le t0)*index)
    let high0 = v(cmp)[i0] gt threshold

    * interpolate the first crossing after t0
    * A delay of -1 marks UNF, and -2 a trial without a crossing.
    let moved = ((v(cmp) gt threshold) ne high0)*(time gt t0)
    let i1 = vecmin(moved*index + (1 - moved)*2*points)
    if high0 ne polarity
      let delay_ns = -1
      let code = 0
    else
      if i1 ge points
        let delay_ns = -2
        let code = 255
      else
        let va = v(cmp)[i1 - 1]
        let vb = v(cmp)[i1]
        let ta = time[i1 - 1]
        let tb = time[i1]
        let t_cmp = ta + (threshold - va)*(tb - ta)/(vb - va)
        let delay_ns = (t_cmp - t0)*1e9
        let code = ceil(delay_ns/period_ns) + 1 - count_lag
        let code = code*(code gt 0)
      end
    end
    echo "trial_{$side}_{$&trial}_trim = $&trim"
    echo "trial_{$side}_{$&trial}_delay_ns = $&delay_ns"
    echo "trial $side $&trial: code $&code"
    let measured[step] = code
    destroy all

    * choose the next step
    if code eq 8
      break
    end
    if code eq 255
      break
    end
    let next = step + 1 - 2*(code gt 8)
    if trial eq 1
      let next = step + floor((8 - code)/1.2 + 0.5)
    end
    let next = next*(next ge 0)
    let next = next - (next - 31)*(next gt 31)
    if next eq step
      break
    end
    if measured[next] ge 0
      break
    end
    let step = next
  end
  let polarity = polarity + 1
end
.endc
.end
