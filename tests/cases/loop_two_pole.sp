loop_two_pole: Tian probe on two-pole loops of known phase margin, written as the pm bench writes them
* first pole gm1 into r1 || c1, second pole gm2 into r2 || (c2 + cin) at the driven node x
* the sense node xs carries only cin, so the loop gain is
* gm1 r1 gm2 r2 / ((1 + s r1 c1) (1 + s r2 (c2 + cin)))
g1 0 n1 xs 0 1m
r1 n1 0 1meg
c1 n1 0 3p
g2 x 0 n1 0 1m
r2 x 0 1k
c2 x 0 1.5p
cin xs 0 0.1p

* probe: series voltage and shunt current injection at the break
vinject xs x dc 0 ac 1
iinject 0 xs dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* load sets c2 and light sets r2, as tests/test_measure_ngspice.py lists them
foreach load 10 2
  if $load = 10
    alter c2 = 1.5p
  else
    alter c2 = 4p
  end
  foreach light 0 50u
    if $light = 0
      alter r2 = 1k
    else
      alter r2 = 500
    end
    op
    alter vinject acmag = 1
    alter iinject acmag = 0
    ac dec 40 1e4 3e9
    set voltageplot = $curplot
    alter vinject acmag = 0
    alter iinject acmag = 1
    ac dec 40 1e4 3e9
    let sweep = real({$voltageplot}.frequency)
    let drive = {$voltageplot}.v(x)
    let sense = {$voltageplot}.v(xs)
    wrdata pm_{$load}pf_{$light}.txt sweep drive sense i(vinject)
    destroy all
  end
end
.endc
.end
