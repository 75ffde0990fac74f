* Known loop for the loop-gain script: 1000 with a 1 kHz pole, 1 kOhm out into a
* 20 kOhm divider of one half with 159.15 pF; phase margin 67.43 deg at 439 kHz
G1 0 n1 inp inm 1m
R1 n1 0 1meg
C1 n1 0 159.15p
E2 n2 0 n1 0 1
R2 n2 a 1k
VREF inp 0 0
R3 b inm 10k
R4 inm 0 10k
CL b 0 159.15p
VI b a dc 0 ac 1
II 0 b dc 0 ac 0

.control
ac dec 40 10 100meg
alter VI acmag = 0
alter II acmag = 1
ac dec 40 10 100meg
wrdata loop_known_v.dat ac1.v(a) ac1.v(b)
wrdata loop_known_i.dat ac2.i(VI)
.endc
.end
