* RC charge bench for the runner and cache tests
Vin in 0 PWL(0 0 1n 0 2n 1.8)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
set numdgt=12
echo "ampel point 0"
tran 10p 20n
meas tran q integ i(Vin) from=0 to=20n
meas tran vout find v(out) at=20n
print q
print vout
.endc
.end
