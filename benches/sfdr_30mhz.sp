* Nansteer sfdr_30mhz: full-scale sine in bin 19 (29.69 MHz) of a 128-point record after 8 lead-in samples

.include record.sp
a_stim [rst_n d7 d6 d5 d4 d3 d2 d1 d0] stim
.model stim d_source(input_file="$ROOT/build/stimuli/sfdr_bin19.dsrc")
.end
