* Divide-by-two of two cross-clocked CML latches; Q lags I by a quarter LO period
.include latch.spice
.subckt divider VDD VSS LO2P LO2N NB VCK IP IN QP QN

* clock coupling, 300 fF against about 30 fF of clock gates a side
xccp LO2P ckp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xccn LO2N ckn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* clock bias, 10.7 kohm: 3.2 ns with the coupling cap
xrbp VCK ckp VSS sky130_fd_pr__res_high_po w=0.35 l=9.8
xrbn VCK ckn VSS sky130_fd_pr__res_high_po w=0.35 l=9.8

* the I latch takes the Q latch's output crossed, which closes the divide-by-two loop
xi VDD VSS ckp ckn QN QP IP IN NB latch
xq VDD VSS ckn ckp IP IN QP QN NB latch
.ends divider
