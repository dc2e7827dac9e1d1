* CML latch: transparent while CK is high, holds while CKB is high
.subckt latch VDD VSS CK CKB D DB Q QB NB

* loads, 600 ohm: 0.6 V single-ended swing at 1 mA, which keeps the divider dividing with
* the tail a quarter low at ss_cold
xrlp VDD Q VSS sky130_fd_pr__res_high_po w=2.85 l=4
xrln VDD QB VSS sky130_fd_pr__res_high_po w=2.85 l=4

* data pair, gm/ID 12 at L 0.15 (14.9 uA/um) on a 0.6 mA tail: gm times the load 2.2
xdp QB D sense VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdn Q DB sense VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cross-coupled pair
xhp QB Q hold VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xhn Q QB hold VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* clock pair, gm/ID 6 (63 uA/um) with the whole tail; it may leave saturation at 1.62 V,
* which only softens the steering
xckp sense CK tail VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xckn hold CKB tail VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* tail, 100/0.5 in ten 10 um fingers: about 0.9 mA at tt from the IB_DIV reference (8/0.25).
* The two latches' tails set their delays, so their mismatch is I/Q phase error; 80/0.25 gave
* about 0.4 degree rms of it at ss_cold, and 2.4 times the area about halves that. At L 0.5
* the copy's ratio is 9 to 14 % higher at -40 C and 11 to 12 % lower at 125 C than at 27 C.
xtail tail NB VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
.ends latch
