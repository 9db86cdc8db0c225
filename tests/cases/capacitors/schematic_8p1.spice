* integrator2 capacitor lines as netlisted by xschem at commit 2baad71
XCD2 CDT CB cap_cmim w=2.88e-6 l=2.88e-6 m=1
XC1 IN CB cap_cmim w=8.1e-6 l=8.1e-6 m=1
XCAZA G X cap_cmim w=8.1e-6 l=8.1e-6 m=1
XCAZB G X cap_cmim w=8.1e-6 l=8.1e-6 m=1
XCAZC G X cap_cmim w=8.1e-6 l=8.1e-6 m=1
XCAZD G X cap_cmim w=8.1e-6 l=8.1e-6 m=1
XC2A Z OUT cap_cmim w=8.1e-6 l=8.1e-6 m=1
XC2B Z OUT cap_cmim w=8.1e-6 l=8.1e-6 m=1
XC2C Z OUT cap_cmim w=8.1e-6 l=8.1e-6 m=1
XC2D Z OUT cap_cmim w=8.1e-6 l=8.1e-6 m=1
