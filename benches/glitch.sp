* Nansteer glitch: midscale major carry, 127 to 128 and back

.include clocked.sp
a_stim [rst_n d7 d6 d5 d4 d3 d2 d1 d0] stim
.model stim d_source(input_file="$ROOT/build/stimuli/glitch.dsrc")
.options klu

.control
tran 10p 71n 0 10p
let vdiff = v(outp) - v(outn)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata glitch.txt vdiff clk
rusage time
.endc
.end
