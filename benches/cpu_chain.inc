* 20 clocks of the tone bench's chain; the deck that includes it gives ctrl's view
vdd vdd 0 {vdd}
vinp sinp 0 sin(0.2 0.1 1.015625e6)
vinn sinn 0 sin(0.2 -0.1 1.015625e6)

.control
set num_threads=1
save v(outp) v(outn)
tran 1n 2.05u 0 2n
rusage traniter
rusage tranpoints
.endc
