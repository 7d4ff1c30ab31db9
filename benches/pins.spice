* Trim pins and atb_sel: static CMOS levels that follow VDD, through 1 kOhm. The deck sets
* r2code, r4code, r5code and atb_code. The levels hold no transient function, so that an operating point found by
* ngspice's transient fallback still sees the codes.
.func bit(code, place) {floor(code/pow(2, place)) - 2*floor(code/pow(2, place + 1))}

Er2_6 r2_drive6 0 vdd 0 {bit(r2code, 6)}
Rr2_6 r2_drive6 r2[6] 1k
Er2_5 r2_drive5 0 vdd 0 {bit(r2code, 5)}
Rr2_5 r2_drive5 r2[5] 1k
Er2_4 r2_drive4 0 vdd 0 {bit(r2code, 4)}
Rr2_4 r2_drive4 r2[4] 1k
Er2_3 r2_drive3 0 vdd 0 {bit(r2code, 3)}
Rr2_3 r2_drive3 r2[3] 1k
Er2_2 r2_drive2 0 vdd 0 {bit(r2code, 2)}
Rr2_2 r2_drive2 r2[2] 1k
Er2_1 r2_drive1 0 vdd 0 {bit(r2code, 1)}
Rr2_1 r2_drive1 r2[1] 1k
Er2_0 r2_drive0 0 vdd 0 {bit(r2code, 0)}
Rr2_0 r2_drive0 r2[0] 1k

Er4_7 r4_drive7 0 vdd 0 {bit(r4code, 7)}
Rr4_7 r4_drive7 r4[7] 1k
Er4_6 r4_drive6 0 vdd 0 {bit(r4code, 6)}
Rr4_6 r4_drive6 r4[6] 1k
Er4_5 r4_drive5 0 vdd 0 {bit(r4code, 5)}
Rr4_5 r4_drive5 r4[5] 1k
Er4_4 r4_drive4 0 vdd 0 {bit(r4code, 4)}
Rr4_4 r4_drive4 r4[4] 1k
Er4_3 r4_drive3 0 vdd 0 {bit(r4code, 3)}
Rr4_3 r4_drive3 r4[3] 1k
Er4_2 r4_drive2 0 vdd 0 {bit(r4code, 2)}
Rr4_2 r4_drive2 r4[2] 1k
Er4_1 r4_drive1 0 vdd 0 {bit(r4code, 1)}
Rr4_1 r4_drive1 r4[1] 1k
Er4_0 r4_drive0 0 vdd 0 {bit(r4code, 0)}
Rr4_0 r4_drive0 r4[0] 1k

Er5_4 r5_drive4 0 vdd 0 {bit(r5code, 4)}
Rr5_4 r5_drive4 r5[4] 1k
Er5_3 r5_drive3 0 vdd 0 {bit(r5code, 3)}
Rr5_3 r5_drive3 r5[3] 1k
Er5_2 r5_drive2 0 vdd 0 {bit(r5code, 2)}
Rr5_2 r5_drive2 r5[2] 1k
Er5_1 r5_drive1 0 vdd 0 {bit(r5code, 1)}
Rr5_1 r5_drive1 r5[1] 1k
Er5_0 r5_drive0 0 vdd 0 {bit(r5code, 0)}
Rr5_0 r5_drive0 r5[0] 1k

Eatb_sel_1 atb_sel_drive1 0 vdd 0 {bit(atb_code, 1)}
Ratb_sel_1 atb_sel_drive1 atb_sel[1] 1k
Eatb_sel_0 atb_sel_drive0 0 vdd 0 {bit(atb_code, 0)}
Ratb_sel_0 atb_sel_drive0 atb_sel[0] 1k
