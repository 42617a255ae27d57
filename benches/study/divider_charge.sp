* Charge pushed into sum and dump by the divider enable edges

* The run folder holds corner.spice (kit corner, vdd, .temp) and the cell netlist mocd3.spice.
.include corner.spice
.include mocd3.spice

.param iref = 10u
.param vbus = 0.15

Vdd vdd 0 {vdd}
Vsum sum 0 {vbus}
Vdump dump 0 {vbus}

* FEEDS
* Each feed is a mirror with a 10 mV knee. A disabled ladder still carries its feed, into dump.
Ba ain 0 I = {iref} * tanh(v(ain) / 10m)
Bb vdd bin I = {iref} * tanh((v(vdd) - v(bin)) / 10m)

* ENABLES
* One 1 ns edge at 10 ns: dir 0 is the rising trip (ena falls, enb rises), dir 1 the falling trip.
Vr r 0 DC 0 PULSE(0 1 10n 1n 1n 1 2)
Vdir dir 0 0
Bena ena 0 V = {vdd} * abs(1 - v(dir) - v(r))
Benb enb 0 V = {vdd} - v(ena)
Bnena ena_n 0 V = {vdd} - v(ena)
Bnenb enb_n 0 V = {vdd} - v(enb)

* CODES 0 OR 7, ALL BITS OF A CODE EQUAL, GATED BY THE ENABLES
Vsa sa 0 1
Vsb sb 0 0
Ba1 a 0 V = v(ena) * v(sa)
Ba0 a_n 0 V = {vdd} - v(a)
Bb1 b 0 V = v(enb) * v(sb)
Bb0 b_n 0 V = {vdd} - v(b)

xdut ain bin sum dump ena ena_n enb enb_n a a a a_n a_n a_n b b b b_n b_n b_n vdd 0 mocd3

.control
set noaskquit
set num_threads = 1
set codes = ( a7b0 a0b7 a7b7 )
set sa = ( 1 0 1 )
set sb = ( 0 1 1 )
set edges = ( rise fall )

foreach k 1 2 3
  alter vsa dc = $sa[$k]
  alter vsb dc = $sb[$k]
  foreach e 1 2
    let dir = $e - 1
    alter vdir dc = $&dir

    * settled currents after the edge
    alter vr dc = 1
    op
    let s = i(vsum)
    let d = i(vdump)
    set s1 = "$&s"
    set d1 = "$&d"
    alter vr dc = 0

    * Only charge beyond a DC current step at the middle of the edge is counted.
    tran 10p 30n 0 20p
    meas tran qs integ i(vsum) from=10n to=30n
    meas tran qd integ i(vdump) from=10n to=30n
    meas tran s0 find i(vsum) at=10n
    meas tran d0 find i(vdump) at=10n
    let q = (qs - s0 * 0.5n - $s1 * 19.5n) / 1f
    echo "q_$edges[$e]_$codes[$k] = $&q"
    let q = (qd - d0 * 0.5n - $d1 * 19.5n) / 1f
    echo "q_$edges[$e]_$codes[$k]_dump = $&q"
  end
end
.endc
.end
