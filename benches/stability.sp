stability bench
.include kick.inc

* RUN
* The two-tone bench's step and tolerances. After 100 ns the run records exactly 500 ns.
.options reltol=1e-5 trtol=70
.control
save v(xdut.a) v(xdut.b) v(xdut.c) v(xdut.d) v(outp) v(outn)
tran 26.041666666667p 600n 100n 13.020833333333p
.endc
.include record.inc
.end
