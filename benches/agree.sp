* agree: transistors at the agreement codes, DWA off, settled outputs
* ------------------------------------------------------------------------------
* agree.sp  -  transistor outputs that the model is compared with
* ------------------------------------------------------------------------------
* Run by benches/agree.py, which writes the code sources into codes.spice:
* after the RAZ cycle each of 16 codes is held for 5 cycles, and agree.py
* extrapolates each code's settled output from its phi2 ends as the inl
* bench does. Schematic transistors, with the drawn LSB sub-array extracted
* and nominal capacitors.

.include benches/dct_codes.spice
.include codes.spice

.control
set num_threads=1
save v(outp) v(outn) v(codev)
tran 20n 40520n
wrdata dct.txt v(outp) v(outn) v(codev)
.endc
.end
