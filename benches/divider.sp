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
Bna ena_n 0 V = {vdd} - v(ena)
Bnb enb_n 0 V = {vdd} - v(enb)

* CODE FROM THE SWEPT SOURCE VCODE, BIT BY BIT, GATED BY EACH LADDER'S ENABLE
Vcode code 0 0
Bc0 c0 0 V = floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2)
Bc1 c1 0 V = floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4)
Bc2 c2 0 V = floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8)
Ba0 a0 0 V = v(ena) * v(c0)
Ba1 a1 0 V = v(ena) * v(c1)
Ba2 a2 0 V = v(ena) * v(c2)
Bb0 b0 0 V = v(enb) * v(c0)
Bb1 b1 0 V = v(enb) * v(c1)
Bb2 b2 0 V = v(enb) * v(c2)
Bna0 a0_n 0 V = {vdd} - v(a0)
Bna1 a1_n 0 V = {vdd} - v(a1)
Bna2 a2_n 0 V = {vdd} - v(a2)
Bnb0 b0_n 0 V = {vdd} - v(b0)
Bnb1 b1_n 0 V = {vdd} - v(b1)
Bnb2 b2_n 0 V = {vdd} - v(b2)

xdut ain bin sum dump ena ena_n enb enb_n a0 a1 a2 a0_n a1_n a2_n b0 b1 b2 b0_n b1_n b2_n vdd 0 mocd3

.control
set noaskquit
let lsb = 10u / 8

op
let level = v(vdd)
set level = "$&level"
let bus = v(sum)
set bus = "$&bus"

* Each ladder is swept with sum and dump equal, then with sum 2 mV above and 2 mV below dump.
set offsets = ( 0 -2m 2m )
set figures = ( error_lsb error_sum_up_lsb error_sum_down_lsb )
foreach side 1 2
  if $side = 1
    alter ib dc = 0
    alter venb dc = 0
    alter ia dc = 10u
    alter vena dc = $level
  else
    alter ia dc = 0
    alter vena dc = 0
    alter ib dc = 10u
    alter venb dc = $level
  end
  foreach m 1 2 3
    let target = $bus + $offsets[$m]
    alter vdump dc = $&target
    dc vcode 0 7 1
    if $side = 1
      let error = (-i(vsum) - (v(code) + 1) * lsb) / lsb
      let drop = 1000 * (v(sum) - v(ain))
    else
      let error = (i(vsum) - (v(code) + 1) * lsb) / lsb
      let drop = 1000 * (v(bin) - v(sum))
    end
    if $m = 1
      let worst = vecmax(drop)
      echo "drop_mv = $&worst"
    end
    let k = 0
    while k < 8
      let e = error[k]
      echo "$figures[$m] = $&e"
      let k = k + 1
    end
  end
  alter vdump dc = $bus
end
.endc
.end
