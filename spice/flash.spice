* flash: the seven coarse comparators
.subckt flash VS T2 T4 T6 T8 T10 T12 T14 CT0 CT1 CT2 CT3 CT4 CT5 CT6 PHS PHE PHR STB VCMC VB VDD VSS

* one comparator a threshold, at the even taps 0.3 to 0.9 V
Xcmp0 VS T2 CT0 CTB0 PHS PHE PHR STB VCMC VB VDD VSS cmp
Xcmp1 VS T4 CT1 CTB1 PHS PHE PHR STB VCMC VB VDD VSS cmp
Xcmp2 VS T6 CT2 CTB2 PHS PHE PHR STB VCMC VB VDD VSS cmp
Xcmp3 VS T8 CT3 CTB3 PHS PHE PHR STB VCMC VB VDD VSS cmp
Xcmp4 VS T10 CT4 CTB4 PHS PHE PHR STB VCMC VB VDD VSS cmp
Xcmp5 VS T12 CT5 CTB5 PHS PHE PHR STB VCMC VB VDD VSS cmp
Xcmp6 VS T14 CT6 CTB6 PHS PHE PHR STB VCMC VB VDD VSS cmp
.ends flash
