* Comparator input offset, Monte Carlo local mismatch (fixed seed). Per sample a binary search
* on the differential input (NBIT steps over +-VRANGE): one evaluation per step (reset, then
* clk rises at 10 ns), the bit read from the SR latch at the end. Offset = input where the
* decision flips. Input CM = vcm.
.include models.inc
.include dut.inc
Vdd vdd 0 {vdd}
* 2 ns edge: PSP (SG13G2) hit "timestep too small" on a 0.5 ns edge for some samples;
* the edge rate does not enter a static offset
Vclk clk 0 pulse(0 {vdd} 10n 2n 2n 100n 200n)
Vn inn 0 {vcm}
Vd inp inn 0
Xdut inp inn clk q qb vdd 0 comparator
.control
setseed {{SEED}}
setplot const
let k = 0
while k < {{NMC}}
  * every sample is drawn here, after setseed: the netlist's own draw at parse time comes
  * before any .control command and is not repeatable (sg13g2 offsets moved by 0.5 %)
  mc_source
  let lo = -{{VRANGE}}
  let hi = {{VRANGE}}
  let j = 0
  while j < {{NBIT}}
    let mid = (lo + hi)/2
    alter Vd dc = $&mid
    tran 0.2n {{TSTOP}} uic
    meas tran qv find v(q) at={{TREAD}}
    meas tran qbv find v(qb) at={{TREAD}}
    * q = 1: inp - inn = mid is above the offset -> offset below mid
    if qv > qbv
      setplot const
      let hi = mid
    else
      setplot const
      let lo = mid
    end
    destroy all
    let j = j + 1
  end
  let off = (lo + hi)/2
  echo "off$&k = $&off"
  let k = k + 1
end
.endc
.end
