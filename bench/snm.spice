Read static noise margin of one bitcell
.param vdd=1.08
.csparam supply={vdd}

* hold the cell in read with both bitlines high
xcell bl blb wl vdd 0 0 bitcell
vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}

* Join each forcing source through a resistor that is switched between
* 1e-3 and 1e15 ohm, so one mismatch sample gives both half-cell curves.
vq forceq 0 0
rq forceq xcell.q 1e15
vqb forceqb 0 0
rqb forceqb xcell.qb 1e15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* force q, then qb
alter rq 1e-3
dc vq 0 $&supply 0.5m
wrdata snm_q.dat v(xcell.q) v(xcell.qb)
alter rq 1e15
alter rqb 1e-3
dc vqb 0 $&supply 0.5m
wrdata snm_qb.dat v(xcell.q) v(xcell.qb)
.endc

.end
