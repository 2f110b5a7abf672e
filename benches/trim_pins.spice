* ------------------------------------------------------------------------------
* trim_pins.spice  TRIM pins held at a code through 1 kOhm
* ------------------------------------------------------------------------------
* trim_code is the signed step count from -32 to 31, written to the pins in
* two's complement; 0 is the centre code 000000. A high bit follows VDD, so
* the pins ramp with the supply as a host register on the same supply would.

.param trim_code = 0

.subckt trim_pins VDD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
.param word = {trim_code + 64}
e0 S0 0 VDD 0 {floor(word / 1)  - 2 * floor(word / 2)}
e1 S1 0 VDD 0 {floor(word / 2)  - 2 * floor(word / 4)}
e2 S2 0 VDD 0 {floor(word / 4)  - 2 * floor(word / 8)}
e3 S3 0 VDD 0 {floor(word / 8)  - 2 * floor(word / 16)}
e4 S4 0 VDD 0 {floor(word / 16) - 2 * floor(word / 32)}
e5 S5 0 VDD 0 {floor(word / 32) - 2 * floor(word / 64)}
r0 S0 TRIM0 1k
r1 S1 TRIM1 1k
r2 S2 TRIM2 1k
r3 S3 TRIM3 1k
r4 S4 TRIM4 1k
r5 S5 TRIM5 1k
.ends trim_pins
