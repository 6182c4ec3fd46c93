* tiasrc: the transimpedance output, 20 kohm and 1 pF of column wiring a side (bench only)
.subckt tiasrc sp sn inp inn vss
rsp sp inp 20k noisy=1
csp inp vss 1p
rsn sn inn 20k noisy=1
csn inn vss 1p
.ends tiasrc
