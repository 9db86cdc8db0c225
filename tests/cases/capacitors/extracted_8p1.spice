* integrator1 capacitor lines as extracted by signoff extract at commit 2baad71
X0 G x cap_cmim l=8.1u w=8.1u
X16 vddl VSS cap_cmim l=86u w=54u
X17 G x cap_cmim l=8.1u w=8.1u
X19 G x cap_cmim l=8.1u w=8.1u
X36 vddl VSS cap_cmim l=86u w=54u
X76 G x cap_cmim l=8.1u w=8.1u
X81 cutp cb cap_cmim l=1.15u w=1.15u
X86 z OUT cap_cmim l=8.1u w=8.1u
X90 ct cb cap_cmim l=8.1u w=8.1u
X98 cutn cb cap_cmim l=1.15u w=1.15u
X102 z OUT cap_cmim l=8.1u w=8.1u
X108 z OUT cap_cmim l=8.1u w=8.1u
X117 z OUT cap_cmim l=8.1u w=8.1u
