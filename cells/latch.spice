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

* tail, 10 copies of the reference: 1 mA at gm/ID 12 and L 0.25 (11.9 uA/um)
xtail tail NB VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.25 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
.ends latch
