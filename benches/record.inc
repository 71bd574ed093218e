* RECORD FOR THE TONE CHECK
* The bench's post script reads the six nodes from stability.txt.
.control
linearize v(xdut.a) v(xdut.b) v(xdut.c) v(xdut.d) v(outp) v(outn)
set wr_singlescale
set wr_vecnames
wrdata stability.txt v(xdut.a) v(xdut.b) v(xdut.c) v(xdut.d) v(outp) v(outn)
.endc
