* stand-in for the varactor (VTUNE 1.0 V), band bank (code 31), detector, buffer, wiring and fixed MIM
* at the bottom of the band
* 391 fF differential, and a loss of a fifth of the tank resistance
.subckt tank_standin P M VSS
xcp P VSS cap_cmim w=22.78u l=22.78u m=1
xcm M VSS cap_cmim w=22.78u l=22.78u m=1
xrloss P M VSS rppd w=1u l=12u m=1 b=0
.ends
