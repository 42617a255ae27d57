* Division error of both current dividers, every code, in LSB of IREF/8

.param iref = 10u
.param vbus = 0.15

Vdd vdd 0 {vdd}
Vsum sum 0 {vbus}
Vdump dump 0 {vbus}

* ALPHA SINKS FROM SUM, BETA SOURCES INTO IT
Ia ain 0 0
Ib 0 bin 0
Vena ena 0 0
Venb enb 0 0

* CODE FROM THE SWEPT SOURCE VCODE, BIT BY BIT
Vcode code 0 0
Bc0 c0 0 V = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
Bc1 c1 0 V = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Bc2 c2 0 V = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Bn0 c0_n 0 V = {vdd} - v(c0)
Bn1 c1_n 0 V = {vdd} - v(c1)
Bn2 c2_n 0 V = {vdd} - v(c2)

xdut ain bin sum dump ena enb c0 c1 c2 c0_n c1_n c2_n c0 c1 c2 c0_n c1_n c2_n 0 mocd3

.control
set noaskquit
let lsb = 10u / 8

op
let level = v(vdd)
set level = "$&level"

* alpha: current drawn from sum
alter ia dc = 10u
alter vena dc = $level
dc vcode 0 7 1
let error = (-i(vsum) - (v(code) + 1) * lsb) / lsb
let drop = 1000 * (v(sum) - v(ain))
let worst = vecmax(drop)
echo "drop_mv = $&worst"
let k = 0
while k < 8
  let e = error[k]
  echo "error_lsb = $&e"
  let k = k + 1
end

* beta: current pushed into sum
alter ia dc = 0
alter vena dc = 0
alter ib dc = 10u
alter venb dc = $level
dc vcode 0 7 1
let error = (i(vsum) - (v(code) + 1) * lsb) / lsb
let drop = 1000 * (v(bin) - v(sum))
let worst = vecmax(drop)
echo "drop_mv = $&worst"
let k = 0
while k < 8
  let e = error[k]
  echo "error_lsb = $&e"
  let k = k + 1
end
.endc
.end
