* Each card has one defect
.MODEL darea D (tnom=27 cj0=9.371E-0x16 m=0.3036 vj=0.696)
.MODEL dperim D (tnom=27 cj=1.821E-017 m=0.01923 vj=0.598 stray)
.MODEL dparea D (tnom=27 cj=8.252E-016 cj0=8.252E-016 m=0.3171 vj=0.6628)
.MODEL dpperim D (tnom=27 cj=3.657E-017 vj=0.5241)
.MODEL dcorner D (tnom=27 cj=0 m=0.5 vj=0.7)
.MODEL dcorner D (tnom=27 cj=0 m=0.5 vj=0.7)
* Grading and built-in voltage at and just inside their limits
.MODEL dsteep D (tnom=27 cj=1E-016 m=1 vj=0.7)
.MODEL dgraded D (tnom=27 cj=1E-016 m=0.999 vj=0.7)
.MODEL dnovj D (tnom=27 cj=1E-016 m=0.5 vj=0)
.MODEL dnegative D (tnom=27 cj=-1E-020 m=0.5 vj=0.7)
