* Bench-only: the transimpedance amplifier's output as the IP's input sees it (specification,
* Interpretation: "Source"). Each side is an ideal source (driven by the bench on sp, sn) behind
* 20 kohm in series, with 1 pF of column wiring to ground at the IP's pin (inp, inn).
* The 20 kohm and 1 pF are the source's own and are not part of the IP.
.subckt tiasrc sp sn inp inn vss
rsp sp inp 20k noisy=1
csp inp vss 1p
rsn sn inn 20k noisy=1
csn inn vss 1p
.ends tiasrc
