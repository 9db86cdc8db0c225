* schematic_8p13.spice with C1 drawn with its plates exchanged, written for these tests
XCD2 CDT CB cap_cmim w=2.88e-6 l=2.88e-6 m=1
XC1 CB IN cap_cmim w=8.13e-6 l=8.13e-6 m=1
XCAZA G X cap_cmim w=8.13e-6 l=8.13e-6 m=1
XCAZB G X cap_cmim w=8.13e-6 l=8.13e-6 m=1
XCAZC G X cap_cmim w=8.13e-6 l=8.13e-6 m=1
XCAZD G X cap_cmim w=8.13e-6 l=8.13e-6 m=1
XC2A Z OUT cap_cmim w=8.13e-6 l=8.13e-6 m=1
XC2B Z OUT cap_cmim w=8.13e-6 l=8.13e-6 m=1
XC2C Z OUT cap_cmim w=8.13e-6 l=8.13e-6 m=1
XC2D Z OUT cap_cmim w=8.13e-6 l=8.13e-6 m=1
