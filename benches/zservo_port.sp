Melquad offset servo output resistance across the node swing
* =============================================================================
* zservo_port        Servo output resistance and capacitance
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and pins
* -----------------------------------------------------------------------------

Vdd     vdd      0         {vdd}
Vss     vss      0         0

Ven     en_src   0         {vdd}
Ren     en       en_src    1k

* iref is sunk by the bench through 1 MOhm
Iref    iref_src 0         10u
Rref    iref     iref_src  1meg
Cref    iref_src 0         1p

* vcm stands for the rail cell
Vcm     vcm_src  0         0.6
Rcm     vcm      vcm_src   1

* -----------------------------------------------------------------------------
* Bias and servo
* -----------------------------------------------------------------------------

xbias en iref pb nb ready ready_n vdd vss bias

xservo sense vcm out vcm ready_n ready iref vdd vss zservo

* The output is held at the test voltage, and its source reads the current.
Vout    out      0         dc 0.6 ac 1

* The bank closes the servo loop in the chip, which the operating point needs.
* Here the sensed node is the rail plus 39.8 kOhm times the servo current,
* through a low-pass far below 1 MHz, so the loop sets the bias and leaves the
* AC figures alone.
Hloop   loop     vcm_src   Vout      39.8k
Rlp     loop     sense     1meg
Clp     sense    0         1u

.control
set num_threads=1
save out sense vcm i(vout) xservo.steer

* -----------------------------------------------------------------------------
* Node at the rail and at both ends of the swing
* -----------------------------------------------------------------------------

* The admittance into the servo is the negative of the source current.
op
ac lin 1 1meg 1meg
let rout_mohm = -1e-6 / real(i(vout))
let cout_ff   = -1e15 * imag(i(vout)) / (2 * pi * 1e6)
print rout_mohm cout_ff

alter vout dc = 0.42
op
ac lin 1 1meg 1meg
let rout_low_mohm = -1e-6 / real(i(vout))
print rout_low_mohm

alter vout dc = 0.78
op
ac lin 1 1meg 1meg
let rout_high_mohm = -1e-6 / real(i(vout))
print rout_high_mohm
.endc

.end
