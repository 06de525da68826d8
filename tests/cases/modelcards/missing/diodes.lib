* The dantenna cards only
.MODEL darea D (tnom=27 is=2.315E-019 n=1.009 cj0=9.371E-016 m=0.3036 vj=0.696 fc=0.5)
.MODEL dperim D (tnom=27 is=3.851E-021 n=1.022 cj=1.821E-017 m=0.01923 vj=0.598)
