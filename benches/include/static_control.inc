* Control gates held by sources, for .op, .ac and .noise (d_cosim is idle there)
* gain_code 0 to 4 selects 3 to 15 dB; tm_level and pre_level are 0 or 1.
* gain, psrr and offset start from these values and then switch the sources with alter.
Vsel0 sel0 0 {vsup * (gain_code == 0)}
Vsel1 sel1 0 {vsup * (gain_code == 1)}
Vsel2 sel2 0 {vsup * (gain_code == 2)}
Vsel3 sel3 0 {vsup * (gain_code == 3)}
Vsel4 sel4 0 {vsup * (gain_code == 4)}
Vtmode tmode 0 {vsup * tm_level}
Vpre pre 0 {vsup * pre_level}
Vtone_amp tone_amp 0 0
