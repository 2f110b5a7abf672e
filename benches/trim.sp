annexbias trim testbench
* ------------------------------------------------------------------------------
* trim.sp  trim code search by operating points
* ------------------------------------------------------------------------------
* The code is set by a DC sweep and by alter, never by a reset, so a mismatch
* sample stays the same sample through the whole search. RUN, DUM_ON and the
* enables are tied high, so the macro sits awake with no sequencer.

.include ../spice/annexbias.spice
.include channel_load.spice

* ---- supplies and controls ---------------------------------------------------
vdd   VDD 0 {vdd}
vch   VCH 0 {vch}
rref  VDD REF_ON 1k
rdum  VDD DUM_ON 1k
rrun  VDD RUN    1k
ren   VDD EN     1k

* ---- trim pins through 1 kOhm ------------------------------------------------
* CODE carries the internal code k, the pin word with TRIM5 inverted: k = 0 is
* the least current (pins 100000), k = 32 the centre (000000), k = 63 the most
* (011111). The decode into pin levels belongs to the tester, not the macro.
vcode CODE  0 0
vhigh HIGH  0 {vdd}
bword WORD  0 v = v(code) + 32 - 64 * floor((v(code) + 32) / 64 + 1e-6)
bt0   TS0   0 v = v(high) * (floor(v(word) / 1  + 1e-6) - 2 * floor(v(word) / 2  + 1e-6))
bt1   TS1   0 v = v(high) * (floor(v(word) / 2  + 1e-6) - 2 * floor(v(word) / 4  + 1e-6))
bt2   TS2   0 v = v(high) * (floor(v(word) / 4  + 1e-6) - 2 * floor(v(word) / 8  + 1e-6))
bt3   TS3   0 v = v(high) * (floor(v(word) / 8  + 1e-6) - 2 * floor(v(word) / 16 + 1e-6))
bt4   TS4   0 v = v(high) * (floor(v(word) / 16 + 1e-6) - 2 * floor(v(word) / 32 + 1e-6))
bt5   TS5   0 v = v(high) * (floor(v(word) / 32 + 1e-6) - 2 * floor(v(word) / 64 + 1e-6))
rt0   TS0   TRIM0 1k
rt1   TS1   TRIM1 1k
rt2   TS2   TRIM2 1k
rt3   TS3   TRIM3 1k
rt4   TS4   TRIM4 1k
rt5   TS5   TRIM5 1k
rword WORD  0 1k

* ---- macro and channel loads -------------------------------------------------
xdut VDD 0 EN EN EN EN IOUT0 IOUT1 IOUT2 IOUT3
+    REF_ON DUM_ON RUN BG
+    TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 annexbias_analog
xl0 VCH IOUT0 channel_load
xl1 VCH IOUT1 channel_load
xl2 VCH IOUT2 channel_load
xl3 VCH IOUT3 channel_load

* the corner's own temperature, read back after its first operating point
btemp TEMPERATURE 0 v = temper
rtemp TEMPERATURE 0 1k

.control
* ---- corner's own conditions -------------------------------------------------
op
let corner_temp = v(temperature)
let corner_vdd = v(vdd)
set corner_temp = "$&corner_temp"
set corner_vdd = "$&corner_vdd"

* ---- every code at 27 C and 1.2 V --------------------------------------------
* One DC sweep of the code, so each point starts from the last one's solution.
option temp=27
alter vdd = 1.2
alter vhigh = 1.2
dc vcode 0 63 1
let swept = (i(v.xl0.vdiode) + i(v.xl1.vdiode) + i(v.xl2.vdiode) + i(v.xl3.vdiode)) / 4
let swept_zero = v(xdut.zero)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata trim.txt swept
set sweep = $curplot
setplot const
let target = 1e-6
let current = {$sweep}.swept
let zero = {$sweep}.swept_zero
let stopped = 0

* ---- code closest to 1 uA and the steps --------------------------------------
let best = 0
let step_min = 1
let step_max = 0
let k = 0
while k < 64
  if abs(current[k] - target) < abs(current[best] - target)
    let best = k
  end
  if k > 0
    let step = (current[k] - current[k - 1]) / current[k - 1]
    if step < step_min
      let step_min = step
    end
    if step > step_max
      let step_max = step
    end
  end
  if zero[k] > 0.6
    let stopped = stopped + 1
  end
  if current[k] < current[32] / 2
    let stopped = stopped + 1
  end
  let k = k + 1
end

* ---- binary search, as a test program runs it --------------------------------
* The largest code whose current stays at or under 1 uA is built bit by bit
* from the swept points, then it and the next code up are compared.
let found = 0
let bit = 32
while bit >= 1
  if current[found + bit] <= target
    let found = found + bit
  end
  let bit = floor(bit / 2)
end
if found < 63
  if abs(current[found + 1] - target) < abs(current[found] - target)
    let found = found + 1
  end
end

* ---- the code found at the corner's own temperature and supply ---------------
alter vcode = found
alter vdd = $corner_vdd
alter vhigh = $corner_vdd
option temp=$corner_temp
op
let mean = (i(v.xl0.vdiode) + i(v.xl1.vdiode) + i(v.xl2.vdiode) + i(v.xl3.vdiode)) / 4
let ref_zero = v(xdut.zero)
set mean = "$&mean"
set ref_zero = "$&ref_zero"
setplot const
let trimmed = $mean
if $ref_zero > 0.6
  let stopped = stopped + 1
end

* ---- first code again ----------------------------------------------------------
alter vcode = 0
alter vdd = 1.2
alter vhigh = 1.2
option temp=27
op
let mean = (i(v.xl0.vdiode) + i(v.xl1.vdiode) + i(v.xl2.vdiode) + i(v.xl3.vdiode)) / 4
set mean = "$&mean"
setplot const
let again = $mean

* ---- figures -----------------------------------------------------------------
let trim_code = best - 32
let trim_err_pct = abs(current[best] - target) / target * 100
let trim_margin = best
if 63 - best < trim_margin
  let trim_margin = 63 - best
end
let search_code = found - 32
let search_err_pct = abs(current[found] - target) / target * 100
let trim_temp_err_pct = abs(trimmed - target) / target * 100
let step_min_pct = step_min * 100
let step_max_pct = step_max * 100
let untrimmed_ua = current[32] * 1e6
let lowest_ua = current[0] * 1e6
let highest_ua = current[63] * 1e6
let repeat_pct = abs(again - current[0]) / current[0] * 100
let stopped_points = stopped
print trim_code trim_err_pct trim_temp_err_pct trim_margin search_code search_err_pct
print step_min_pct step_max_pct untrimmed_ua lowest_ua highest_ua repeat_pct stopped_points
.endc
.end
