stability bench, convergence run
.include kick.inc

* RUN
* Half the largest step and the tight tolerances of the two-tone convergence
* run, whose trtol holds the step fixed.
.options reltol=1e-6 vntol=1e-9 chgtol=1e-18 trtol=1e7
.control
save v(xdut.a) v(xdut.b) v(xdut.c) v(xdut.d) v(outp) v(outn)
tran 26.041666666667p 600n 100n 6.5104166666667p
.endc
.include record.inc
.end
