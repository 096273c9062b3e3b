hush-strobe decap start-up: nine decap cells alone on the package
* ==============================================================================
* decap_start.sp: rail kick and ringing at transient start
* ==============================================================================

.include benches/package.spice

* ------------------------------------------------------------------------------
* Supplies and package
* ------------------------------------------------------------------------------
Vvddq      vddq_board  0           {vddq}
Vreturn    vssq_board  0           0
Xpkg       vddq_board  vssq_board  vddq_die  vssq_die  package

* ------------------------------------------------------------------------------
* One decap for each lane of the byte
* ------------------------------------------------------------------------------
Xdecap1    vddq_die    vssq_die    decap
Xdecap2    vddq_die    vssq_die    decap
Xdecap3    vddq_die    vssq_die    decap
Xdecap4    vddq_die    vssq_die    decap
Xdecap5    vddq_die    vssq_die    decap
Xdecap6    vddq_die    vssq_die    decap
Xdecap7    vddq_die    vssq_die    decap
Xdecap8    vddq_die    vssq_die    decap
Xdecap9    vddq_die    vssq_die    decap

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

* The lane decks' options and time step, with gmin raised to 1e-10. At the
* default gmin this deck stops at about 20 fs (timestep too small at the
* package's mid node), as do four cells, while one, two and six cells run
* through. One cell gives the same figures at either gmin, and a 5 ps step
* limit moves the nine-cell figures by less than 0.5 %.
.option method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 noopiter gminsteps=0 gmin=1e-10
.tran 2p 40n 0 25p

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

* Rail voltage in volts, deviations from the operating point in millivolts.
* rail_kick_v is an artefact of the kit's compiled non-quasi-static model,
* whose charge states restart from zero at the first time point. The lane's
* read bursts run from 6 ns to about 38 ns.
.meas tran rail_op         find par('v(vddq_die) - v(vssq_die)') at=0
.meas tran rail_kick_v     max  par('v(vddq_die) - v(vssq_die)') from=0    to=1p
.meas tran early_high      max  par('v(vddq_die) - v(vssq_die)') from=0.1n to=6n
.meas tran early_low       min  par('v(vddq_die) - v(vssq_die)') from=0.1n to=6n
.meas tran pp_2n_4n        pp   par('v(vddq_die) - v(vssq_die)') from=2n   to=4n
.meas tran pp_6n_8n        pp   par('v(vddq_die) - v(vssq_die)') from=6n   to=8n
.meas tran read_high       max  par('v(vddq_die) - v(vssq_die)') from=6n   to=38n
.meas tran read_low        min  par('v(vddq_die) - v(vssq_die)') from=6n   to=38n
.meas tran rail_6n         find par('v(vddq_die) - v(vssq_die)') at=6n

.meas tran ring_early_peak_mv  param='1e3 * max(early_high - rail_op, rail_op - early_low)'
.meas tran ring_read_peak_mv   param='1e3 * max(read_high - rail_op, rail_op - read_low)'
.meas tran ring_at_6n_mv       param='1e3 * (rail_6n - rail_op)'
.meas tran ring_pp_2n_4n_mv    param='1e3 * pp_2n_4n'
.meas tran ring_pp_6n_8n_mv    param='1e3 * pp_6n_8n'

.end
