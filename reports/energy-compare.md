# Energy balance against output-rail mismatch: WDDL and ADLBL

Made by `make all` from build/wddl-energy.json (WDDL, extracted netlist abrail_wddl_buf_1.pex.spice) and build/adlbl_energy/adlbl-energy.json (ADLBL, netlist abrail_adlbl_buf_1.pex.spice: extracted from its drawn slice, in a chain of the same netlist). One output rail carries 2 fF, the other the heavy load; energies in fJ per cycle; NED = (Emax-Emin)/Emax, NSD = sigma/mean over all cycles. The spread is compared, never used as a pass mark. Details: wddl-energy.md, adlbl-energy.md.

## typ

| heavy rail | heavy fF | WDDL NED DUT | ADLBL NED DUT | WDDL NSD DUT | ADLBL NSD DUT | WDDL NED DUT+nb | ADLBL NED DUT+nb | WDDL dE DUT+nb fJ | ADLBL dE DUT+nb fJ |
|---|---|---|---|---|---|---|---|---|---|
| - | 2 | 0.0004 | 0.0095 | 0.0001 | 0.0047 | 0.0002 | 0.0097 | -0.00 | -4.400 |
| ZF | 4 | 0.1351 | 0.0094 | 0.0712 | 0.0046 | 0.0517 | 0.0097 | -2.97 | -4.411 |
| ZF | 8 | 0.3164 | 0.0092 | 0.1821 | 0.0045 | 0.1394 | 0.0096 | -8.84 | -4.428 |
| ZF | 14 | 0.4777 | 0.0092 | 0.2996 | 0.0046 | 0.2431 | 0.0095 | -17.54 | -4.496 |
| ZF | 20 | 0.5767 | 0.0095 | 0.3826 | 0.0047 | 0.3243 | 0.0096 | -26.21 | -4.629 |
| ZF | 26 | 0.6439 | 0.0100 | 0.4447 | 0.0049 | 0.3896 | 0.0098 | -34.88 | -4.796 |
| ZT | 4 | 0.1353 | 0.0097 | 0.0725 | 0.0048 | 0.0516 | 0.0096 | +2.97 | -4.389 |
| ZT | 8 | 0.3166 | 0.0098 | 0.1909 | 0.0049 | 0.1392 | 0.0094 | +8.84 | -4.357 |
| ZT | 14 | 0.4779 | 0.0098 | 0.3241 | 0.0048 | 0.2430 | 0.0090 | +17.54 | -4.248 |
| ZT | 20 | 0.5769 | 0.0095 | 0.4235 | 0.0047 | 0.3242 | 0.0085 | +26.21 | -4.082 |
| ZT | 26 | 0.6440 | 0.0091 | 0.5008 | 0.0045 | 0.3896 | 0.0080 | +34.87 | -3.884 |

## slow

| heavy rail | heavy fF | WDDL NED DUT | ADLBL NED DUT | WDDL NSD DUT | ADLBL NSD DUT | WDDL NED DUT+nb | ADLBL NED DUT+nb | WDDL dE DUT+nb fJ | ADLBL dE DUT+nb fJ |
|---|---|---|---|---|---|---|---|---|---|
| - | 2 | 0.0000 | 0.0096 | 0.0000 | 0.0047 | 0.0000 | 0.0093 | +0.00 | -3.342 |
| ZF | 4 | 0.1372 | 0.0094 | 0.0724 | 0.0047 | 0.0522 | 0.0092 | -2.41 | -3.344 |
| ZF | 8 | 0.3201 | 0.0096 | 0.1847 | 0.0047 | 0.1405 | 0.0092 | -7.15 | -3.382 |
| ZF | 14 | 0.4821 | 0.0099 | 0.3031 | 0.0049 | 0.2450 | 0.0093 | -14.18 | -3.473 |
| ZF | 20 | 0.5811 | 0.0103 | 0.3865 | 0.0051 | 0.3265 | 0.0094 | -21.19 | -3.592 |
| ZF | 26 | 0.6480 | 0.0108 | 0.4487 | 0.0053 | 0.3921 | 0.0096 | -28.20 | -3.703 |
| ZT | 4 | 0.1372 | 0.0097 | 0.0737 | 0.0048 | 0.0522 | 0.0092 | +2.41 | -3.339 |
| ZT | 8 | 0.3201 | 0.0097 | 0.1937 | 0.0048 | 0.1405 | 0.0090 | +7.15 | -3.327 |
| ZT | 14 | 0.4821 | 0.0094 | 0.3282 | 0.0046 | 0.2450 | 0.0087 | +14.18 | -3.257 |
| ZT | 20 | 0.5811 | 0.0089 | 0.4282 | 0.0044 | 0.3265 | 0.0083 | +21.19 | -3.161 |
| ZT | 26 | 0.6480 | 0.0087 | 0.5059 | 0.0043 | 0.3921 | 0.0080 | +28.20 | -3.089 |

![NED against mismatch](energy-compare.png)
