* harvest: whole converter from a 50 uW cell at vIN 0.40 V
* The harvest bench adds the converter fixture, the trim codes and the control block.
.param vref=0.4 en_start=0 en_width=1

* cell: 125.5 uA of photocurrent, 0.5 uA lost in its junction at 0.40 V
iph 0 cell 125.5u
dcell cell 0 pv_junction
.model pv_junction d(is=2.2e-10 n=2 xti=0 eg=0.6)
rcell cell vin 20

* RST_N starts high and falls at 10 ns, so the sequencer sees a reset edge inside the run
vrst_source rst_ext 0 pwl(0 {vdd} 10n {vdd} 11n 0 2u 0 2.001u {vdd})
rrst rst_ext rst_n 1k

.ic v(vin)=0.4
