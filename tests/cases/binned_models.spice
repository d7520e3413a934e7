* Made-up binned FET subcircuit: four cards on a 2 x 2 grid of L and W (um), for the bin cut tests
.subckt  test_fet  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1
+ swx_nrds = {89.1*nf/w+443.5}
Mtest_fet  d g s b tfet_model l = {l} w = {w} nf = {nf}

.model tfet_model.1 nmos
+ level = 54 lmin = 1E-6 lmax = 2E-6 wmin = 1E-6
+ wmax = 2E-6 version = 4.5
* a comment line inside a card
+ rsh = {swx_nrds}

.model tfet_model.2 nmos
+ level = 54 lmin = 5E-7 lmax = 1E-6 wmin = 1E-6
+ wmax = 2E-6 version = 4.5

.model tfet_model.3 nmos
+ level = 54 lmin = 1E-6 lmax = 2E-6 wmin = 5E-7
+ wmax = 1E-6 version = 4.5

.model tfet_model.4 nmos
+ level = 54 lmin = 5E-7 lmax = 1E-6 wmin = 5E-7
+ wmax = 1E-6 version = 4.5
.ends test_fet

.subckt  single_fet  d g s b  mult=1
Msingle_fet  d g s b sfet_model l = {l} w = {w}
.model sfet_model nmos level = 54
.ends single_fet

.subckt  short_fet  d g s b  mult=1
Mshort_fet  d g s b hfet_model l = {l} w = {w}
.model hfet_model.1 nmos level = 54 lmin = 1E-6 lmax = 2E-6 wmin = 1E-6 wmax = 2E-6
.model hfet_model.2 nmos level = 54 lmin = 5E-7 lmax = 1E-6 wmin = 1E-6
.ends short_fet

.subckt  expression_fet  d g s b  mult=1
Mexpression_fet  d g s b efet_model l = {l} w = {w}
.model efet_model.1 nmos level = 54 lmin = 1E-6 lmax = 2E-6 wmin = 1E-6 wmax = 2E-6
.model efet_model.2 nmos level = 54 lmin = 5E-7 lmax = 1E-6 wmin = {wlow} wmax = 1E-6
.ends expression_fet
