# Energy balance against output-rail mismatch: WDDL and ADLBL

Made by `make all` from build/wddl-energy.json (WDDL, extracted netlist abrail_wddl_buf_1.pex.spice) and build/adlbl_energy/adlbl-energy.json (ADLBL, netlist abrail_adlbl_buf_1.cdl: the hand-written schematic, its slice is not drawn yet, so this ADLBL column has no wiring parasitics). One output rail carries 2 fF, the other the heavy load; energies in fJ per cycle; NED = (Emax-Emin)/Emax, NSD = sigma/mean over all cycles. The spread is compared, never used as a pass mark. Details: wddl-energy.md, adlbl-energy.md.

## typ

| heavy rail | heavy fF | WDDL NED DUT | ADLBL NED DUT | WDDL NSD DUT | ADLBL NSD DUT | WDDL NED DUT+nb | ADLBL NED DUT+nb | WDDL dE DUT+nb fJ | ADLBL dE DUT+nb fJ |
|---|---|---|---|---|---|---|---|---|---|
| - | 2 | 0.0004 | 0.0005 | 0.0001 | 0.0001 | 0.0002 | 0.0004 | -0.00 | -0.002 |
| ZF | 4 | 0.1351 | 0.0009 | 0.0712 | 0.0002 | 0.0517 | 0.0005 | -2.97 | -0.032 |
| ZF | 8 | 0.3164 | 0.0013 | 0.1821 | 0.0004 | 0.1394 | 0.0007 | -8.84 | -0.049 |
| ZF | 14 | 0.4777 | 0.0009 | 0.2996 | 0.0003 | 0.2431 | 0.0005 | -17.54 | -0.064 |
| ZF | 20 | 0.5767 | 0.0012 | 0.3826 | 0.0004 | 0.3243 | 0.0004 | -26.21 | -0.027 |
| ZF | 26 | 0.6439 | 0.0023 | 0.4447 | 0.0010 | 0.3896 | 0.0008 | -34.88 | -0.048 |
| ZT | 4 | 0.1353 | 0.0008 | 0.0725 | 0.0002 | 0.0516 | 0.0006 | +2.97 | +0.029 |
| ZT | 8 | 0.3166 | 0.0016 | 0.1909 | 0.0005 | 0.1392 | 0.0008 | +8.84 | +0.080 |
| ZT | 14 | 0.4779 | 0.0008 | 0.3241 | 0.0002 | 0.2430 | 0.0005 | +17.54 | +0.043 |
| ZT | 20 | 0.5769 | 0.0011 | 0.4235 | 0.0003 | 0.3242 | 0.0004 | +26.21 | +0.036 |
| ZT | 26 | 0.6440 | 0.0022 | 0.5008 | 0.0010 | 0.3896 | 0.0009 | +34.87 | +0.065 |

## slow

| heavy rail | heavy fF | WDDL NED DUT | ADLBL NED DUT | WDDL NSD DUT | ADLBL NSD DUT | WDDL NED DUT+nb | ADLBL NED DUT+nb | WDDL dE DUT+nb fJ | ADLBL dE DUT+nb fJ |
|---|---|---|---|---|---|---|---|---|---|
| - | 2 | 0.0000 | 0.0002 | 0.0000 | 0.0001 | 0.0000 | 0.0001 | +0.00 | +0.004 |
| ZF | 4 | 0.1372 | 0.0005 | 0.0724 | 0.0002 | 0.0522 | 0.0003 | -2.41 | -0.020 |
| ZF | 8 | 0.3201 | 0.0008 | 0.1847 | 0.0003 | 0.1405 | 0.0006 | -7.15 | -0.070 |
| ZF | 14 | 0.4821 | 0.0007 | 0.3031 | 0.0003 | 0.2450 | 0.0014 | -14.18 | -0.132 |
| ZF | 20 | 0.5811 | 0.0005 | 0.3865 | 0.0001 | 0.3265 | 0.0017 | -21.19 | -0.158 |
| ZF | 26 | 0.6480 | 0.0013 | 0.4487 | 0.0006 | 0.3921 | 0.0024 | -28.20 | -0.253 |
| ZT | 4 | 0.1372 | 0.0005 | 0.0737 | 0.0002 | 0.0522 | 0.0002 | +2.41 | +0.018 |
| ZT | 8 | 0.3201 | 0.0008 | 0.1937 | 0.0003 | 0.1405 | 0.0008 | +7.15 | +0.059 |
| ZT | 14 | 0.4821 | 0.0007 | 0.3282 | 0.0003 | 0.2450 | 0.0015 | +14.18 | +0.140 |
| ZT | 20 | 0.5811 | 0.0004 | 0.4282 | 0.0001 | 0.3265 | 0.0016 | +21.19 | +0.162 |
| ZT | 26 | 0.6480 | 0.0013 | 0.5059 | 0.0005 | 0.3921 | 0.0025 | +28.20 | +0.243 |

![NED against mismatch](energy-compare.png)
