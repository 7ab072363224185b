cmos_side bench: ten CML-to-CMOS converters and the CMOS 1:4 on a PRBS pattern
* ==============================================================================
* cmos_side.sp  converters and CMOS 1:4 testbench
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* The converters and the 1:4 have supplies of their own so their currents can be read.
vvcc   vcc   0  {vcc}
vvdd   vdd   0  {vdd}
vccc   vccc  0  {vcc}
vddc   vddc  0  {vdd}
vddm   vddm  0  {vdd}
iref   vcc   iref  100u
rref   vcc   iref  1meg
xbias iref vbn_front vbn_canc vbn_sum vbn_clk vbn_slice vbn_demux vbn vcas vcc vdd 0 bias
* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* L1 levels, 0.25 V a side around vcc - 0.15 V, 30 ps edges, 50 Ohm per side.
* Group g of eight bits (d0 first) and its monitor bit are held from 0.8g ns to
* 0.8(g+1) ns, and the clock rises in the middle of each group.
.param hi = {vcc-0.025}  lo = {vcc-0.275}
.param l2hi = {vcc-0.9}  l2lo = {vcc-1.2}

* clock
vckp   spck  0  pulse({lo} {hi} 0.385n 30p 30p 370p 800p)
vckn   snck  0  pulse({hi} {lo} 0.385n 30p 30p 370p 800p)

* data: serial PRBS7, eight bits a group
* monitor: PRBS5, one bit a group, unrelated to the data
vd0p  spd0  0  pwl(
+ 0 {hi} 0.785n {hi} 0.815n {lo} 3.185n {lo} 3.215n {hi}
+ 3.985n {hi} 4.015n {lo} 4.785n {lo} 4.815n {hi} 6.385n {hi} 6.415n {lo}
+ 7.985n {lo} 8.015n {hi} 10.385n {hi} 10.415n {lo}
+ 11.185n {lo} 11.215n {hi} 11.985n {hi} 12.015n {lo}
+ 12.785n {lo} 12.815n {hi} 13.585n {hi} 13.615n {lo}
+ 15.185n {lo} 15.215n {hi} 19.185n {hi} 19.215n {lo}
+ 19.985n {lo} 20.015n {hi} 20.785n {hi} 20.815n {lo}
+ 23.985n {lo} 24.015n {hi} 26.385n {hi} 26.415n {lo}
+ 28.785n {lo} 28.815n {hi} 29.585n {hi} 29.615n {lo}
+ 31.185n {lo} 31.215n {hi} 31.985n {hi} 32.015n {lo}
+ 33.585n {lo} 33.615n {hi} 35.185n {hi} 35.215n {lo}
+ 35.985n {lo} 36.015n {hi} 37.585n {hi} 37.615n {lo}
+ 38.385n {lo} 38.415n {hi} 39.185n {hi} 39.215n {lo}
+ 39.985n {lo} 40.015n {hi} 41.585n {hi} 41.615n {lo}
+ 42.385n {lo} 42.415n {hi} 45.585n {hi} 45.615n {lo}
+ 46.385n {lo} 46.415n {hi} 47.985n {hi} 48.015n {lo}
+ 50.385n {lo} 50.415n {hi} 51.985n {hi} 52.015n {lo}
+ 52.785n {lo} 52.815n {hi} 53.585n {hi} 53.615n {lo}
+ 55.185n {lo} 55.215n {hi} 55.985n {hi} 56.015n {lo}
+ 56.785n {lo} 56.815n {hi} 59.185n {hi} 59.215n {lo}
+ 59.985n {lo} 60.015n {hi} 62.385n {hi} 62.415n {lo}
+ )
vd0n  snd0  0  pwl(
+ 0 {lo} 0.785n {lo} 0.815n {hi} 3.185n {hi} 3.215n {lo}
+ 3.985n {lo} 4.015n {hi} 4.785n {hi} 4.815n {lo} 6.385n {lo} 6.415n {hi}
+ 7.985n {hi} 8.015n {lo} 10.385n {lo} 10.415n {hi}
+ 11.185n {hi} 11.215n {lo} 11.985n {lo} 12.015n {hi}
+ 12.785n {hi} 12.815n {lo} 13.585n {lo} 13.615n {hi}
+ 15.185n {hi} 15.215n {lo} 19.185n {lo} 19.215n {hi}
+ 19.985n {hi} 20.015n {lo} 20.785n {lo} 20.815n {hi}
+ 23.985n {hi} 24.015n {lo} 26.385n {lo} 26.415n {hi}
+ 28.785n {hi} 28.815n {lo} 29.585n {lo} 29.615n {hi}
+ 31.185n {hi} 31.215n {lo} 31.985n {lo} 32.015n {hi}
+ 33.585n {hi} 33.615n {lo} 35.185n {lo} 35.215n {hi}
+ 35.985n {hi} 36.015n {lo} 37.585n {lo} 37.615n {hi}
+ 38.385n {hi} 38.415n {lo} 39.185n {lo} 39.215n {hi}
+ 39.985n {hi} 40.015n {lo} 41.585n {lo} 41.615n {hi}
+ 42.385n {hi} 42.415n {lo} 45.585n {lo} 45.615n {hi}
+ 46.385n {hi} 46.415n {lo} 47.985n {lo} 48.015n {hi}
+ 50.385n {hi} 50.415n {lo} 51.985n {lo} 52.015n {hi}
+ 52.785n {hi} 52.815n {lo} 53.585n {lo} 53.615n {hi}
+ 55.185n {hi} 55.215n {lo} 55.985n {lo} 56.015n {hi}
+ 56.785n {hi} 56.815n {lo} 59.185n {lo} 59.215n {hi}
+ 59.985n {hi} 60.015n {lo} 62.385n {lo} 62.415n {hi}
+ )
vd1p  spd1  0  pwl(
+ 0 {hi} 0.785n {hi} 0.815n {lo} 2.385n {lo} 2.415n {hi}
+ 6.385n {hi} 6.415n {lo} 7.185n {lo} 7.215n {hi} 7.985n {hi} 8.015n {lo}
+ 11.185n {lo} 11.215n {hi} 13.585n {hi} 13.615n {lo}
+ 15.985n {lo} 16.015n {hi} 16.785n {hi} 16.815n {lo}
+ 18.385n {lo} 18.415n {hi} 19.185n {hi} 19.215n {lo}
+ 20.785n {lo} 20.815n {hi} 22.385n {hi} 22.415n {lo}
+ 23.185n {lo} 23.215n {hi} 24.785n {hi} 24.815n {lo}
+ 25.585n {lo} 25.615n {hi} 26.385n {hi} 26.415n {lo}
+ 27.185n {lo} 27.215n {hi} 28.785n {hi} 28.815n {lo}
+ 29.585n {lo} 29.615n {hi} 32.785n {hi} 32.815n {lo}
+ 33.585n {lo} 33.615n {hi} 35.185n {hi} 35.215n {lo}
+ 37.585n {lo} 37.615n {hi} 39.185n {hi} 39.215n {lo}
+ 39.985n {lo} 40.015n {hi} 40.785n {hi} 40.815n {lo}
+ 42.385n {lo} 42.415n {hi} 43.185n {hi} 43.215n {lo}
+ 43.985n {lo} 44.015n {hi} 46.385n {hi} 46.415n {lo}
+ 47.185n {lo} 47.215n {hi} 49.585n {hi} 49.615n {lo}
+ 51.185n {lo} 51.215n {hi} 52.785n {hi} 52.815n {lo}
+ 54.385n {lo} 54.415n {hi} 55.185n {hi} 55.215n {lo}
+ 55.985n {lo} 56.015n {hi} 56.785n {hi} 56.815n {lo}
+ 57.585n {lo} 57.615n {hi} 58.385n {hi} 58.415n {lo}
+ 59.185n {lo} 59.215n {hi}
+ )
vd1n  snd1  0  pwl(
+ 0 {lo} 0.785n {lo} 0.815n {hi} 2.385n {hi} 2.415n {lo}
+ 6.385n {lo} 6.415n {hi} 7.185n {hi} 7.215n {lo} 7.985n {lo} 8.015n {hi}
+ 11.185n {hi} 11.215n {lo} 13.585n {lo} 13.615n {hi}
+ 15.985n {hi} 16.015n {lo} 16.785n {lo} 16.815n {hi}
+ 18.385n {hi} 18.415n {lo} 19.185n {lo} 19.215n {hi}
+ 20.785n {hi} 20.815n {lo} 22.385n {lo} 22.415n {hi}
+ 23.185n {hi} 23.215n {lo} 24.785n {lo} 24.815n {hi}
+ 25.585n {hi} 25.615n {lo} 26.385n {lo} 26.415n {hi}
+ 27.185n {hi} 27.215n {lo} 28.785n {lo} 28.815n {hi}
+ 29.585n {hi} 29.615n {lo} 32.785n {lo} 32.815n {hi}
+ 33.585n {hi} 33.615n {lo} 35.185n {lo} 35.215n {hi}
+ 37.585n {hi} 37.615n {lo} 39.185n {lo} 39.215n {hi}
+ 39.985n {hi} 40.015n {lo} 40.785n {lo} 40.815n {hi}
+ 42.385n {hi} 42.415n {lo} 43.185n {lo} 43.215n {hi}
+ 43.985n {hi} 44.015n {lo} 46.385n {lo} 46.415n {hi}
+ 47.185n {hi} 47.215n {lo} 49.585n {lo} 49.615n {hi}
+ 51.185n {hi} 51.215n {lo} 52.785n {lo} 52.815n {hi}
+ 54.385n {hi} 54.415n {lo} 55.185n {lo} 55.215n {hi}
+ 55.985n {hi} 56.015n {lo} 56.785n {lo} 56.815n {hi}
+ 57.585n {hi} 57.615n {lo} 58.385n {lo} 58.415n {hi}
+ 59.185n {hi} 59.215n {lo}
+ )
vd2p  spd2  0  pwl(
+ 0 {hi} 0.785n {hi} 0.815n {lo} 3.185n {lo} 3.215n {hi}
+ 3.985n {hi} 4.015n {lo} 5.585n {lo} 5.615n {hi} 6.385n {hi} 6.415n {lo}
+ 7.985n {lo} 8.015n {hi} 9.585n {hi} 9.615n {lo}
+ 10.385n {lo} 10.415n {hi} 11.985n {hi} 12.015n {lo}
+ 12.785n {lo} 12.815n {hi} 13.585n {hi} 13.615n {lo}
+ 14.385n {lo} 14.415n {hi} 15.985n {hi} 16.015n {lo}
+ 16.785n {lo} 16.815n {hi} 19.985n {hi} 20.015n {lo}
+ 20.785n {lo} 20.815n {hi} 22.385n {hi} 22.415n {lo}
+ 24.785n {lo} 24.815n {hi} 26.385n {hi} 26.415n {lo}
+ 27.185n {lo} 27.215n {hi} 27.985n {hi} 28.015n {lo}
+ 29.585n {lo} 29.615n {hi} 30.385n {hi} 30.415n {lo}
+ 31.185n {lo} 31.215n {hi} 33.585n {hi} 33.615n {lo}
+ 34.385n {lo} 34.415n {hi} 36.785n {hi} 36.815n {lo}
+ 38.385n {lo} 38.415n {hi} 39.985n {hi} 40.015n {lo}
+ 41.585n {lo} 41.615n {hi} 42.385n {hi} 42.415n {lo}
+ 43.185n {lo} 43.215n {hi} 43.985n {hi} 44.015n {lo}
+ 44.785n {lo} 44.815n {hi} 45.585n {hi} 45.615n {lo}
+ 46.385n {lo} 46.415n {hi} 51.985n {hi} 52.015n {lo}
+ 56.785n {lo} 56.815n {hi} 57.585n {hi} 57.615n {lo}
+ 61.585n {lo} 61.615n {hi} 63.185n {hi} 63.215n {lo}
+ )
vd2n  snd2  0  pwl(
+ 0 {lo} 0.785n {lo} 0.815n {hi} 3.185n {hi} 3.215n {lo}
+ 3.985n {lo} 4.015n {hi} 5.585n {hi} 5.615n {lo} 6.385n {lo} 6.415n {hi}
+ 7.985n {hi} 8.015n {lo} 9.585n {lo} 9.615n {hi}
+ 10.385n {hi} 10.415n {lo} 11.985n {lo} 12.015n {hi}
+ 12.785n {hi} 12.815n {lo} 13.585n {lo} 13.615n {hi}
+ 14.385n {hi} 14.415n {lo} 15.985n {lo} 16.015n {hi}
+ 16.785n {hi} 16.815n {lo} 19.985n {lo} 20.015n {hi}
+ 20.785n {hi} 20.815n {lo} 22.385n {lo} 22.415n {hi}
+ 24.785n {hi} 24.815n {lo} 26.385n {lo} 26.415n {hi}
+ 27.185n {hi} 27.215n {lo} 27.985n {lo} 28.015n {hi}
+ 29.585n {hi} 29.615n {lo} 30.385n {lo} 30.415n {hi}
+ 31.185n {hi} 31.215n {lo} 33.585n {lo} 33.615n {hi}
+ 34.385n {hi} 34.415n {lo} 36.785n {lo} 36.815n {hi}
+ 38.385n {hi} 38.415n {lo} 39.985n {lo} 40.015n {hi}
+ 41.585n {hi} 41.615n {lo} 42.385n {lo} 42.415n {hi}
+ 43.185n {hi} 43.215n {lo} 43.985n {lo} 44.015n {hi}
+ 44.785n {hi} 44.815n {lo} 45.585n {lo} 45.615n {hi}
+ 46.385n {hi} 46.415n {lo} 51.985n {lo} 52.015n {hi}
+ 56.785n {hi} 56.815n {lo} 57.585n {lo} 57.615n {hi}
+ 61.585n {hi} 61.615n {lo} 63.185n {lo} 63.215n {hi}
+ )
vd3p  spd3  0  pwl(
+ 0 {hi} 0.785n {hi} 0.815n {lo} 1.585n {lo} 1.615n {hi}
+ 3.185n {hi} 3.215n {lo} 3.985n {lo} 4.015n {hi} 7.185n {hi} 7.215n {lo}
+ 7.985n {lo} 8.015n {hi} 9.585n {hi} 9.615n {lo}
+ 11.985n {lo} 12.015n {hi} 13.585n {hi} 13.615n {lo}
+ 14.385n {lo} 14.415n {hi} 15.185n {hi} 15.215n {lo}
+ 16.785n {lo} 16.815n {hi} 17.585n {hi} 17.615n {lo}
+ 18.385n {lo} 18.415n {hi} 20.785n {hi} 20.815n {lo}
+ 21.585n {lo} 21.615n {hi} 23.985n {hi} 24.015n {lo}
+ 25.585n {lo} 25.615n {hi} 27.185n {hi} 27.215n {lo}
+ 28.785n {lo} 28.815n {hi} 29.585n {hi} 29.615n {lo}
+ 30.385n {lo} 30.415n {hi} 31.185n {hi} 31.215n {lo}
+ 31.985n {lo} 32.015n {hi} 32.785n {hi} 32.815n {lo}
+ 33.585n {lo} 33.615n {hi} 39.185n {hi} 39.215n {lo}
+ 43.985n {lo} 44.015n {hi} 44.785n {hi} 44.815n {lo}
+ 48.785n {lo} 48.815n {hi} 50.385n {hi} 50.415n {lo}
+ 53.585n {lo} 53.615n {hi} 54.385n {hi} 54.415n {lo}
+ 55.185n {lo} 55.215n {hi} 55.985n {hi} 56.015n {lo}
+ 58.385n {lo} 58.415n {hi} 61.585n {hi} 61.615n {lo}
+ 63.185n {lo} 63.215n {hi}
+ )
vd3n  snd3  0  pwl(
+ 0 {lo} 0.785n {lo} 0.815n {hi} 1.585n {hi} 1.615n {lo}
+ 3.185n {lo} 3.215n {hi} 3.985n {hi} 4.015n {lo} 7.185n {lo} 7.215n {hi}
+ 7.985n {hi} 8.015n {lo} 9.585n {lo} 9.615n {hi}
+ 11.985n {hi} 12.015n {lo} 13.585n {lo} 13.615n {hi}
+ 14.385n {hi} 14.415n {lo} 15.185n {lo} 15.215n {hi}
+ 16.785n {hi} 16.815n {lo} 17.585n {lo} 17.615n {hi}
+ 18.385n {hi} 18.415n {lo} 20.785n {lo} 20.815n {hi}
+ 21.585n {hi} 21.615n {lo} 23.985n {lo} 24.015n {hi}
+ 25.585n {hi} 25.615n {lo} 27.185n {lo} 27.215n {hi}
+ 28.785n {hi} 28.815n {lo} 29.585n {lo} 29.615n {hi}
+ 30.385n {hi} 30.415n {lo} 31.185n {lo} 31.215n {hi}
+ 31.985n {hi} 32.015n {lo} 32.785n {lo} 32.815n {hi}
+ 33.585n {hi} 33.615n {lo} 39.185n {lo} 39.215n {hi}
+ 43.985n {hi} 44.015n {lo} 44.785n {lo} 44.815n {hi}
+ 48.785n {hi} 48.815n {lo} 50.385n {lo} 50.415n {hi}
+ 53.585n {hi} 53.615n {lo} 54.385n {lo} 54.415n {hi}
+ 55.185n {hi} 55.215n {lo} 55.985n {lo} 56.015n {hi}
+ 58.385n {hi} 58.415n {lo} 61.585n {lo} 61.615n {hi}
+ 63.185n {hi} 63.215n {lo}
+ )
vd4p  spd4  0  pwl(
+ 0 {hi} 0.785n {hi} 0.815n {lo} 1.585n {lo} 1.615n {hi}
+ 2.385n {hi} 2.415n {lo} 3.985n {lo} 4.015n {hi} 4.785n {hi} 4.815n {lo}
+ 5.585n {lo} 5.615n {hi} 7.985n {hi} 8.015n {lo} 8.785n {lo} 8.815n {hi}
+ 11.185n {hi} 11.215n {lo} 12.785n {lo} 12.815n {hi}
+ 14.385n {hi} 14.415n {lo} 15.985n {lo} 16.015n {hi}
+ 16.785n {hi} 16.815n {lo} 17.585n {lo} 17.615n {hi}
+ 18.385n {hi} 18.415n {lo} 19.185n {lo} 19.215n {hi}
+ 19.985n {hi} 20.015n {lo} 20.785n {lo} 20.815n {hi}
+ 26.385n {hi} 26.415n {lo} 31.185n {lo} 31.215n {hi}
+ 31.985n {hi} 32.015n {lo} 35.985n {lo} 36.015n {hi}
+ 37.585n {hi} 37.615n {lo} 40.785n {lo} 40.815n {hi}
+ 41.585n {hi} 41.615n {lo} 42.385n {lo} 42.415n {hi}
+ 43.185n {hi} 43.215n {lo} 45.585n {lo} 45.615n {hi}
+ 48.785n {hi} 48.815n {lo} 50.385n {lo} 50.415n {hi}
+ 51.185n {hi} 51.215n {lo} 53.585n {lo} 53.615n {hi}
+ 54.385n {hi} 54.415n {lo} 55.185n {lo} 55.215n {hi}
+ 56.785n {hi} 56.815n {lo} 58.385n {lo} 58.415n {hi}
+ 60.785n {hi} 60.815n {lo} 61.585n {lo} 61.615n {hi}
+ 62.385n {hi} 62.415n {lo} 63.185n {lo} 63.215n {hi}
+ )
vd4n  snd4  0  pwl(
+ 0 {lo} 0.785n {lo} 0.815n {hi} 1.585n {hi} 1.615n {lo}
+ 2.385n {lo} 2.415n {hi} 3.985n {hi} 4.015n {lo} 4.785n {lo} 4.815n {hi}
+ 5.585n {hi} 5.615n {lo} 7.985n {lo} 8.015n {hi} 8.785n {hi} 8.815n {lo}
+ 11.185n {lo} 11.215n {hi} 12.785n {hi} 12.815n {lo}
+ 14.385n {lo} 14.415n {hi} 15.985n {hi} 16.015n {lo}
+ 16.785n {lo} 16.815n {hi} 17.585n {hi} 17.615n {lo}
+ 18.385n {lo} 18.415n {hi} 19.185n {hi} 19.215n {lo}
+ 19.985n {lo} 20.015n {hi} 20.785n {hi} 20.815n {lo}
+ 26.385n {lo} 26.415n {hi} 31.185n {hi} 31.215n {lo}
+ 31.985n {lo} 32.015n {hi} 35.985n {hi} 36.015n {lo}
+ 37.585n {lo} 37.615n {hi} 40.785n {hi} 40.815n {lo}
+ 41.585n {lo} 41.615n {hi} 42.385n {hi} 42.415n {lo}
+ 43.185n {lo} 43.215n {hi} 45.585n {hi} 45.615n {lo}
+ 48.785n {lo} 48.815n {hi} 50.385n {hi} 50.415n {lo}
+ 51.185n {lo} 51.215n {hi} 53.585n {hi} 53.615n {lo}
+ 54.385n {lo} 54.415n {hi} 55.185n {hi} 55.215n {lo}
+ 56.785n {lo} 56.815n {hi} 58.385n {hi} 58.415n {lo}
+ 60.785n {lo} 60.815n {hi} 61.585n {hi} 61.615n {lo}
+ 62.385n {lo} 62.415n {hi} 63.185n {hi} 63.215n {lo}
+ )
vd5p  spd5  0  pwl(
+ 0 {hi} 1.585n {hi} 1.615n {lo} 3.185n {lo} 3.215n {hi}
+ 3.985n {hi} 4.015n {lo} 4.785n {lo} 4.815n {hi} 5.585n {hi} 5.615n {lo}
+ 6.385n {lo} 6.415n {hi} 7.185n {hi} 7.215n {lo} 7.985n {lo} 8.015n {hi}
+ 13.585n {hi} 13.615n {lo} 18.385n {lo} 18.415n {hi}
+ 19.185n {hi} 19.215n {lo} 23.185n {lo} 23.215n {hi}
+ 24.785n {hi} 24.815n {lo} 27.985n {lo} 28.015n {hi}
+ 28.785n {hi} 28.815n {lo} 29.585n {lo} 29.615n {hi}
+ 30.385n {hi} 30.415n {lo} 32.785n {lo} 32.815n {hi}
+ 35.985n {hi} 36.015n {lo} 37.585n {lo} 37.615n {hi}
+ 38.385n {hi} 38.415n {lo} 40.785n {lo} 40.815n {hi}
+ 41.585n {hi} 41.615n {lo} 42.385n {lo} 42.415n {hi}
+ 43.985n {hi} 44.015n {lo} 45.585n {lo} 45.615n {hi}
+ 47.985n {hi} 48.015n {lo} 48.785n {lo} 48.815n {hi}
+ 49.585n {hi} 49.615n {lo} 50.385n {lo} 50.415n {hi}
+ 51.185n {hi} 51.215n {lo} 52.785n {lo} 52.815n {hi}
+ 56.785n {hi} 56.815n {lo} 57.585n {lo} 57.615n {hi}
+ 58.385n {hi} 58.415n {lo} 61.585n {lo} 61.615n {hi}
+ )
vd5n  snd5  0  pwl(
+ 0 {lo} 1.585n {lo} 1.615n {hi} 3.185n {hi} 3.215n {lo}
+ 3.985n {lo} 4.015n {hi} 4.785n {hi} 4.815n {lo} 5.585n {lo} 5.615n {hi}
+ 6.385n {hi} 6.415n {lo} 7.185n {lo} 7.215n {hi} 7.985n {hi} 8.015n {lo}
+ 13.585n {lo} 13.615n {hi} 18.385n {hi} 18.415n {lo}
+ 19.185n {lo} 19.215n {hi} 23.185n {hi} 23.215n {lo}
+ 24.785n {lo} 24.815n {hi} 27.985n {hi} 28.015n {lo}
+ 28.785n {lo} 28.815n {hi} 29.585n {hi} 29.615n {lo}
+ 30.385n {lo} 30.415n {hi} 32.785n {hi} 32.815n {lo}
+ 35.985n {lo} 36.015n {hi} 37.585n {hi} 37.615n {lo}
+ 38.385n {lo} 38.415n {hi} 40.785n {hi} 40.815n {lo}
+ 41.585n {lo} 41.615n {hi} 42.385n {hi} 42.415n {lo}
+ 43.985n {lo} 44.015n {hi} 45.585n {hi} 45.615n {lo}
+ 47.985n {lo} 48.015n {hi} 48.785n {hi} 48.815n {lo}
+ 49.585n {lo} 49.615n {hi} 50.385n {hi} 50.415n {lo}
+ 51.185n {lo} 51.215n {hi} 52.785n {hi} 52.815n {lo}
+ 56.785n {lo} 56.815n {hi} 57.585n {hi} 57.615n {lo}
+ 58.385n {lo} 58.415n {hi} 61.585n {hi} 61.615n {lo}
+ )
vd6p  spd6  0  pwl(
+ 0 {hi} 0.785n {hi} 0.815n {lo} 5.585n {lo} 5.615n {hi}
+ 6.385n {hi} 6.415n {lo} 10.385n {lo} 10.415n {hi}
+ 11.985n {hi} 12.015n {lo} 15.185n {lo} 15.215n {hi}
+ 15.985n {hi} 16.015n {lo} 16.785n {lo} 16.815n {hi}
+ 17.585n {hi} 17.615n {lo} 19.985n {lo} 20.015n {hi}
+ 23.185n {hi} 23.215n {lo} 24.785n {lo} 24.815n {hi}
+ 25.585n {hi} 25.615n {lo} 27.985n {lo} 28.015n {hi}
+ 28.785n {hi} 28.815n {lo} 29.585n {lo} 29.615n {hi}
+ 31.185n {hi} 31.215n {lo} 32.785n {lo} 32.815n {hi}
+ 35.185n {hi} 35.215n {lo} 35.985n {lo} 36.015n {hi}
+ 36.785n {hi} 36.815n {lo} 37.585n {lo} 37.615n {hi}
+ 38.385n {hi} 38.415n {lo} 39.985n {lo} 40.015n {hi}
+ 43.985n {hi} 44.015n {lo} 44.785n {lo} 44.815n {hi}
+ 45.585n {hi} 45.615n {lo} 48.785n {lo} 48.815n {hi}
+ 51.185n {hi} 51.215n {lo} 53.585n {lo} 53.615n {hi}
+ 54.385n {hi} 54.415n {lo} 55.985n {lo} 56.015n {hi}
+ 56.785n {hi} 56.815n {lo} 58.385n {lo} 58.415n {hi}
+ 59.985n {hi} 60.015n {lo} 60.785n {lo} 60.815n {hi}
+ 62.385n {hi} 62.415n {lo} 63.185n {lo} 63.215n {hi}
+ )
vd6n  snd6  0  pwl(
+ 0 {lo} 0.785n {lo} 0.815n {hi} 5.585n {hi} 5.615n {lo}
+ 6.385n {lo} 6.415n {hi} 10.385n {hi} 10.415n {lo}
+ 11.985n {lo} 12.015n {hi} 15.185n {hi} 15.215n {lo}
+ 15.985n {lo} 16.015n {hi} 16.785n {hi} 16.815n {lo}
+ 17.585n {lo} 17.615n {hi} 19.985n {hi} 20.015n {lo}
+ 23.185n {lo} 23.215n {hi} 24.785n {hi} 24.815n {lo}
+ 25.585n {lo} 25.615n {hi} 27.985n {hi} 28.015n {lo}
+ 28.785n {lo} 28.815n {hi} 29.585n {hi} 29.615n {lo}
+ 31.185n {lo} 31.215n {hi} 32.785n {hi} 32.815n {lo}
+ 35.185n {lo} 35.215n {hi} 35.985n {hi} 36.015n {lo}
+ 36.785n {lo} 36.815n {hi} 37.585n {hi} 37.615n {lo}
+ 38.385n {lo} 38.415n {hi} 39.985n {hi} 40.015n {lo}
+ 43.985n {lo} 44.015n {hi} 44.785n {hi} 44.815n {lo}
+ 45.585n {lo} 45.615n {hi} 48.785n {hi} 48.815n {lo}
+ 51.185n {lo} 51.215n {hi} 53.585n {hi} 53.615n {lo}
+ 54.385n {lo} 54.415n {hi} 55.985n {hi} 56.015n {lo}
+ 56.785n {lo} 56.815n {hi} 58.385n {hi} 58.415n {lo}
+ 59.985n {lo} 60.015n {hi} 60.785n {hi} 60.815n {lo}
+ 62.385n {lo} 62.415n {hi} 63.185n {hi} 63.215n {lo}
+ )
vd7p  spd7  0  pwl(
+ 0 {lo} 2.385n {lo} 2.415n {hi} 3.185n {hi} 3.215n {lo}
+ 3.985n {lo} 4.015n {hi} 4.785n {hi} 4.815n {lo} 7.185n {lo} 7.215n {hi}
+ 10.385n {hi} 10.415n {lo} 11.985n {lo} 12.015n {hi}
+ 12.785n {hi} 12.815n {lo} 15.185n {lo} 15.215n {hi}
+ 15.985n {hi} 16.015n {lo} 16.785n {lo} 16.815n {hi}
+ 18.385n {hi} 18.415n {lo} 19.985n {lo} 20.015n {hi}
+ 22.385n {hi} 22.415n {lo} 23.185n {lo} 23.215n {hi}
+ 23.985n {hi} 24.015n {lo} 24.785n {lo} 24.815n {hi}
+ 25.585n {hi} 25.615n {lo} 27.185n {lo} 27.215n {hi}
+ 31.185n {hi} 31.215n {lo} 31.985n {lo} 32.015n {hi}
+ 32.785n {hi} 32.815n {lo} 35.985n {lo} 36.015n {hi}
+ 38.385n {hi} 38.415n {lo} 40.785n {lo} 40.815n {hi}
+ 41.585n {hi} 41.615n {lo} 43.185n {lo} 43.215n {hi}
+ 43.985n {hi} 44.015n {lo} 45.585n {lo} 45.615n {hi}
+ 47.185n {hi} 47.215n {lo} 47.985n {lo} 48.015n {hi}
+ 49.585n {hi} 49.615n {lo} 50.385n {lo} 50.415n {hi}
+ 51.185n {hi} 51.215n {lo} 51.985n {lo} 52.015n {hi}
+ 53.585n {hi} 53.615n {lo} 54.385n {lo} 54.415n {hi}
+ 57.585n {hi} 57.615n {lo} 58.385n {lo} 58.415n {hi}
+ 59.985n {hi} 60.015n {lo} 62.385n {lo} 62.415n {hi}
+ )
vd7n  snd7  0  pwl(
+ 0 {hi} 2.385n {hi} 2.415n {lo} 3.185n {lo} 3.215n {hi}
+ 3.985n {hi} 4.015n {lo} 4.785n {lo} 4.815n {hi} 7.185n {hi} 7.215n {lo}
+ 10.385n {lo} 10.415n {hi} 11.985n {hi} 12.015n {lo}
+ 12.785n {lo} 12.815n {hi} 15.185n {hi} 15.215n {lo}
+ 15.985n {lo} 16.015n {hi} 16.785n {hi} 16.815n {lo}
+ 18.385n {lo} 18.415n {hi} 19.985n {hi} 20.015n {lo}
+ 22.385n {lo} 22.415n {hi} 23.185n {hi} 23.215n {lo}
+ 23.985n {lo} 24.015n {hi} 24.785n {hi} 24.815n {lo}
+ 25.585n {lo} 25.615n {hi} 27.185n {hi} 27.215n {lo}
+ 31.185n {lo} 31.215n {hi} 31.985n {hi} 32.015n {lo}
+ 32.785n {lo} 32.815n {hi} 35.985n {hi} 36.015n {lo}
+ 38.385n {lo} 38.415n {hi} 40.785n {hi} 40.815n {lo}
+ 41.585n {lo} 41.615n {hi} 43.185n {hi} 43.215n {lo}
+ 43.985n {lo} 44.015n {hi} 45.585n {hi} 45.615n {lo}
+ 47.185n {lo} 47.215n {hi} 47.985n {hi} 48.015n {lo}
+ 49.585n {lo} 49.615n {hi} 50.385n {hi} 50.415n {lo}
+ 51.185n {lo} 51.215n {hi} 51.985n {hi} 52.015n {lo}
+ 53.585n {lo} 53.615n {hi} 54.385n {hi} 54.415n {lo}
+ 57.585n {lo} 57.615n {hi} 58.385n {hi} 58.415n {lo}
+ 59.985n {lo} 60.015n {hi} 62.385n {hi} 62.415n {lo}
+ )
vmp  spm  0  pwl(
+ 0 {lo} 0.785n {lo} 0.815n {hi} 1.585n {hi} 1.615n {lo}
+ 2.385n {lo} 2.415n {hi} 3.985n {hi} 4.015n {lo} 5.585n {lo} 5.615n {hi}
+ 9.585n {hi} 9.615n {lo} 11.985n {lo} 12.015n {hi}
+ 13.585n {hi} 13.615n {lo} 14.385n {lo} 14.415n {hi}
+ 16.785n {hi} 16.815n {lo} 17.585n {lo} 17.615n {hi}
+ 18.385n {hi} 18.415n {lo} 19.185n {lo} 19.215n {hi}
+ 19.985n {hi} 20.015n {lo} 23.185n {lo} 23.215n {hi}
+ 23.985n {hi} 24.015n {lo} 25.585n {lo} 25.615n {hi}
+ 26.385n {hi} 26.415n {lo} 27.185n {lo} 27.215n {hi}
+ 28.785n {hi} 28.815n {lo} 30.385n {lo} 30.415n {hi}
+ 34.385n {hi} 34.415n {lo} 36.785n {lo} 36.815n {hi}
+ 38.385n {hi} 38.415n {lo} 39.185n {lo} 39.215n {hi}
+ 41.585n {hi} 41.615n {lo} 42.385n {lo} 42.415n {hi}
+ 43.185n {hi} 43.215n {lo} 43.985n {lo} 44.015n {hi}
+ 44.785n {hi} 44.815n {lo} 47.985n {lo} 48.015n {hi}
+ 48.785n {hi} 48.815n {lo} 50.385n {lo} 50.415n {hi}
+ 51.185n {hi} 51.215n {lo} 51.985n {lo} 52.015n {hi}
+ 53.585n {hi} 53.615n {lo} 55.185n {lo} 55.215n {hi}
+ 59.185n {hi} 59.215n {lo} 61.585n {lo} 61.615n {hi}
+ 63.185n {hi} 63.215n {lo}
+ )
vmn  snm  0  pwl(
+ 0 {hi} 0.785n {hi} 0.815n {lo} 1.585n {lo} 1.615n {hi}
+ 2.385n {hi} 2.415n {lo} 3.985n {lo} 4.015n {hi} 5.585n {hi} 5.615n {lo}
+ 9.585n {lo} 9.615n {hi} 11.985n {hi} 12.015n {lo}
+ 13.585n {lo} 13.615n {hi} 14.385n {hi} 14.415n {lo}
+ 16.785n {lo} 16.815n {hi} 17.585n {hi} 17.615n {lo}
+ 18.385n {lo} 18.415n {hi} 19.185n {hi} 19.215n {lo}
+ 19.985n {lo} 20.015n {hi} 23.185n {hi} 23.215n {lo}
+ 23.985n {lo} 24.015n {hi} 25.585n {hi} 25.615n {lo}
+ 26.385n {lo} 26.415n {hi} 27.185n {hi} 27.215n {lo}
+ 28.785n {lo} 28.815n {hi} 30.385n {hi} 30.415n {lo}
+ 34.385n {lo} 34.415n {hi} 36.785n {hi} 36.815n {lo}
+ 38.385n {lo} 38.415n {hi} 39.185n {hi} 39.215n {lo}
+ 41.585n {lo} 41.615n {hi} 42.385n {hi} 42.415n {lo}
+ 43.185n {lo} 43.215n {hi} 43.985n {hi} 44.015n {lo}
+ 44.785n {lo} 44.815n {hi} 47.985n {hi} 48.015n {lo}
+ 48.785n {lo} 48.815n {hi} 50.385n {hi} 50.415n {lo}
+ 51.185n {lo} 51.215n {hi} 51.985n {hi} 52.015n {lo}
+ 53.585n {lo} 53.615n {hi} 55.185n {hi} 55.215n {lo}
+ 59.185n {lo} 59.215n {hi} 61.585n {hi} 61.615n {lo}
+ 63.185n {lo} 63.215n {hi}
+ )

* ------------------------------------------------------------------------------
* Drivers
* ------------------------------------------------------------------------------
* Each converter is driven by a demultiplexer output latch (0.35 mA tail) held
* transparent, which gives the real L1 source impedance and edges.
vlckp  lckp  0  {l2hi}
vlckn  lckn  0  {l2lo}
rsckp   spck  ckip  50
rsckn   snck  ckin  50
xdrvck  ckip ckin lckp lckn ckp ckn vbn vcas vcc 0 cml_latch itail=0.35m
rsd0p   spd0  d0ip  50
rsd0n   snd0  d0in  50
xdrvd0  d0ip d0in lckp lckn d0p d0n vbn vcas vcc 0 cml_latch itail=0.35m
rsd1p   spd1  d1ip  50
rsd1n   snd1  d1in  50
xdrvd1  d1ip d1in lckp lckn d1p d1n vbn vcas vcc 0 cml_latch itail=0.35m
rsd2p   spd2  d2ip  50
rsd2n   snd2  d2in  50
xdrvd2  d2ip d2in lckp lckn d2p d2n vbn vcas vcc 0 cml_latch itail=0.35m
rsd3p   spd3  d3ip  50
rsd3n   snd3  d3in  50
xdrvd3  d3ip d3in lckp lckn d3p d3n vbn vcas vcc 0 cml_latch itail=0.35m
rsd4p   spd4  d4ip  50
rsd4n   snd4  d4in  50
xdrvd4  d4ip d4in lckp lckn d4p d4n vbn vcas vcc 0 cml_latch itail=0.35m
rsd5p   spd5  d5ip  50
rsd5n   snd5  d5in  50
xdrvd5  d5ip d5in lckp lckn d5p d5n vbn vcas vcc 0 cml_latch itail=0.35m
rsd6p   spd6  d6ip  50
rsd6n   snd6  d6in  50
xdrvd6  d6ip d6in lckp lckn d6p d6n vbn vcas vcc 0 cml_latch itail=0.35m
rsd7p   spd7  d7ip  50
rsd7n   snd7  d7in  50
xdrvd7  d7ip d7in lckp lckn d7p d7n vbn vcas vcc 0 cml_latch itail=0.35m
rsmp    spm  mip  50
rsmn    snm  min  50
xdrvm   mip min lckp lckn mp mn vbn vcas vcc 0 cml_latch itail=0.35m

* ------------------------------------------------------------------------------
* Converters
* ------------------------------------------------------------------------------
xconvck  ckp ckn ck vbn vcas vccc vddc 0 cml2cmos
xconvd0  d0p d0n d0 vbn vcas vccc vddc 0 cml2cmos
xconvd1  d1p d1n d1 vbn vcas vccc vddc 0 cml2cmos
xconvd2  d2p d2n d2 vbn vcas vccc vddc 0 cml2cmos
xconvd3  d3p d3n d3 vbn vcas vccc vddc 0 cml2cmos
xconvd4  d4p d4n d4 vbn vcas vccc vddc 0 cml2cmos
xconvd5  d5p d5n d5 vbn vcas vccc vddc 0 cml2cmos
xconvd6  d6p d6n d6 vbn vcas vccc vddc 0 cml2cmos
xconvd7  d7p d7n d7 vbn vcas vccc vddc 0 cml2cmos
xconvm   mp mn m vbn vcas vccc vddc 0 cml2cmos

* ------------------------------------------------------------------------------
* CMOS 1:4
* ------------------------------------------------------------------------------
xdut   d7 d6 d5 d4 d3 d2 d1 d0 m ck
+      word31 word30 word29 word28 word27 word26 word25 word24 word23 word22 word21 word20 word19 word18 word17 word16
+      word15 word14 word13 word12 word11 word10 word9 word8 word7 word6 word5 word4 word3 word2 word1 word0
+      mon3 mon2 mon1 mon0 clk312 vddm 0 cmos_demux

* next stage: one gate input on every output, a clock buffer input on clk312
* The inputs are those of the kit's buf_2 and buf_4, drawn as devices so that
* the bench needs no standard cells.
.subckt next_input in vdd gnd
xn    out  in  gnd  gnd  sg13_lv_nmos w=0.64u l=0.13u   ; input device of a kit buf_2
xp    out  in  vdd  vdd  sg13_lv_pmos w=1u l=0.13u      ; input device of a kit buf_2
.ends next_input

.subckt clock_input in vdd gnd
xn    out  in  gnd  gnd  sg13_lv_nmos w=0.74u l=0.13u   ; input device of a kit buf_4
xp    out  in  vdd  vdd  sg13_lv_pmos w=1.68u l=0.13u ng=2 ; input device of a kit buf_4
.ends clock_input

xload0   word0   vdd 0 next_input
xload1   word1   vdd 0 next_input
xload2   word2   vdd 0 next_input
xload3   word3   vdd 0 next_input
xload4   word4   vdd 0 next_input
xload5   word5   vdd 0 next_input
xload6   word6   vdd 0 next_input
xload7   word7   vdd 0 next_input
xload8   word8   vdd 0 next_input
xload9   word9   vdd 0 next_input
xload10  word10  vdd 0 next_input
xload11  word11  vdd 0 next_input
xload12  word12  vdd 0 next_input
xload13  word13  vdd 0 next_input
xload14  word14  vdd 0 next_input
xload15  word15  vdd 0 next_input
xload16  word16  vdd 0 next_input
xload17  word17  vdd 0 next_input
xload18  word18  vdd 0 next_input
xload19  word19  vdd 0 next_input
xload20  word20  vdd 0 next_input
xload21  word21  vdd 0 next_input
xload22  word22  vdd 0 next_input
xload23  word23  vdd 0 next_input
xload24  word24  vdd 0 next_input
xload25  word25  vdd 0 next_input
xload26  word26  vdd 0 next_input
xload27  word27  vdd 0 next_input
xload28  word28  vdd 0 next_input
xload29  word29  vdd 0 next_input
xload30  word30  vdd 0 next_input
xload31  word31  vdd 0 next_input
xloadm0  mon0    vdd 0 next_input
xloadm1  mon1    vdd 0 next_input
xloadm2  mon2    vdd 0 next_input
xloadm3  mon3    vdd 0 next_input
xloadck  clk312  vdd 0 clock_input

.control
set num_threads=1
option klu
save v(vdd) v(vddm) v(ck) v(clk312) i(vccc) i(vddc) i(vddm)
+ v(spd0) v(snd0) v(spd1) v(snd1) v(spd2) v(snd2) v(spd3) v(snd3)
+ v(spd4) v(snd4) v(spd5) v(snd5) v(spd6) v(snd6) v(spd7) v(snd7) v(spm) v(snm)
+ v(word0) v(word1) v(word2) v(word3) v(word4) v(word5) v(word6) v(word7)
+ v(word8) v(word9) v(word10) v(word11) v(word12) v(word13) v(word14) v(word15)
+ v(word16) v(word17) v(word18) v(word19) v(word20) v(word21) v(word22) v(word23)
+ v(word24) v(word25) v(word26) v(word27) v(word28) v(word29) v(word30) v(word31)
+ v(mon0) v(mon1) v(mon2) v(mon3)

* The Newton operating point and its stepping fail with NaN in the bias
* mirrors at slow transistors on a cold die, so a pseudo-transient from all
* nodes at zero gives it. At 20 ps steps it gave the same figures as at 10 ps
* at tt and fast for a fifth less time, and it started at a cold slow die. A
* start that fails is run again at half the step.
optran 0 0 0 20p 15n 0
tran 5p 64n 0 20p

* all that follows works on a uniform 5 ps grid
linearize
let tstep = time[1] - time[0]

* ------------------------------------------------------------------------------
* Supply currents, over 15 words
* ------------------------------------------------------------------------------
meas tran iccc avg i(vccc) from=16n to=64n
meas tran iddc avg i(vddc) from=16n to=64n
meas tran iddm avg i(vddm) from=16n to=64n
let ivcc_ma = -1000*iccc
let ivdd_ma = -1000*iddc
let power_mw = -1000*iddm*v(vddm)[0]

* ------------------------------------------------------------------------------
* Duty cycle of the converted clock, every cycle after 16 ns
* ------------------------------------------------------------------------------
* A failed meas keeps its last value, so a clock that stops would hold these
* loops still; each is bounded by a count, and the failed meas voids the run.
let half = v(vdd)[0]/2
let duty_min_pct = 100
let duty_max_pct = 0
let cycles = 0
let tstart = 16n
while tstart < 60n
  meas tran trise when v(ck)=$&half rise=1 td=$&tstart
  meas tran tfall when v(ck)=$&half fall=1 td=$&trise
  meas tran tnext when v(ck)=$&half rise=1 td=$&tfall
  let duty = 100*(tfall-trise)/(tnext-trise)
  if duty < duty_min_pct
    let duty_min_pct = duty
  end
  if duty > duty_max_pct
    let duty_max_pct = duty
  end
  let cycles = cycles + 1
  let tstart = tnext - 10p
  if cycles > 60
    break
  end
end

* ------------------------------------------------------------------------------
* Words read on the rising edges of clk312
* ------------------------------------------------------------------------------
let nwords = 0
let tread = vector(20)
let tstart = 14n
while tstart < 60n
  meas tran tedge when v(clk312)=$&half rise=1 td=$&tstart
  let tread[nwords] = tedge
  let nwords = nwords + 1
  let tstart = tedge + 100p
  if nwords > 19
    break
  end
end

* ------------------------------------------------------------------------------
* Bits sent, sampled at the sources in the middle of each group
* ------------------------------------------------------------------------------
let ngroups = 80
let tgroup = 0.8n
* sent[8g + i] is bit d(i) of group g, sentm[g] its monitor bit
let sent = vector(8*ngroups)
let sentm = vector(ngroups)
let g = 0
while g < ngroups
  let index = floor(((g + 0.5)*tgroup)/tstep + 0.5)
  let i = 0
  while i < 8
    let bit = 8*g + i
    let sent[bit] = v(spd$&i)[index] gt v(snd$&i)[index]
    let i = i + 1
  end
  let sentm[g] = v(spm)[index] gt v(snm)[index]
  let g = g + 1
end

* ------------------------------------------------------------------------------
* Boundary search and comparison
* ------------------------------------------------------------------------------
* Word j holds groups first + 4j .. first + 4j + 3. Every first group up to
* twelve groups before the first read is tried, and the best one counts.
let newest = floor(tread[0]/tgroup)
let errors = 1e9
let boundary = -1
let lag = 0
while lag < 12
  let first = newest - lag
  let count = 0
  let j = 0
  while j < nwords
    let index = floor(tread[j]/tstep + 0.5)
    let k = 0
    while k < 4
      let g = first + 4*j + k
      if g > ngroups - 1
        let count = count + 1e6
      end
      if g < 0
        let count = count + 1e6
      end
      if count < 1e6
        let i = 0
        while i < 8
          let bit = 8*k + i
          let got = v(word$&bit)[index] gt half
          let want = sent[8*g + i]
          if got <> want
            let count = count + 1
          end
          let i = i + 1
        end
        let got = v(mon$&k)[index] gt half
        let want = sentm[g]
        if got <> want
          let count = count + 1
        end
      end
      let k = k + 1
    end
    let j = j + 1
  end
  if count < errors
    let errors = count
    let boundary = first - 4*floor(first/4)
  end
  let lag = lag + 1
end
let bits = 36*nwords

echo "figure: duty_min_pct = $&duty_min_pct"
echo "figure: duty_max_pct = $&duty_max_pct"
echo "figure: errors = $&errors"
echo "figure: bits = $&bits"
echo "figure: boundary_group = $&boundary"
echo "figure: ivcc_ma = $&ivcc_ma"
echo "figure: ivdd_ma = $&ivdd_ma"
echo "figure: power_mw = $&power_mw"
.endc
.end
