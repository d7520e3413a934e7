* Periodic switch and RC bench for the sta-power tests
.options reltol={reltol} {options}

* a switched 1 pF load on VDD, 1 MOhm across VDD
VVDD VDD 0 1.8
Rleak VDD 0 1meg
S1 VDD PAD OUT 0 up
S2 PAD 0 0 OUT down
.model up sw vt=0.9 vh=0.01 ron=1k roff=1e12
.model down sw vt=-0.9 vh=0.01 ron=1k roff=1e12
Cload PAD 0 1p

* the square wave into 1 kOhm and 1 pF
{pulse}
Rin OUT IN 1k
Cin IN 0 1p

.control
set num_threads=1
set numdgt=12
save i(VVDD) v(OUT) i(VOUT) v(PAD)
{points}
.endc
.end
