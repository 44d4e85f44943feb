TIACS loop gain of the offset loop in each of the eight detectors, released, with no tone

.include cells/bias.sp
.include cells/detector.sp
.include benches/fixture.inc

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
xmirror vdda ibias ibias_mirror
vbias_en bias_en 0 {vdd}
xbias ibias bias_en vb1 vb2 vb3 vb4 vb5 vb6 vb7 vb8 vcm vbp vdda 0 bias
xwvcm vcm 0 cparasitic c=60f
xwvb1 vb1 0 cparasitic c=8f
xwvb2 vb2 0 cparasitic c=8f
xwvb3 vb3 0 cparasitic c=8f
xwvb4 vb4 0 cparasitic c=8f
xwvb5 vb5 0 cparasitic c=8f
xwvb6 vb6 0 cparasitic c=8f
xwvb7 vb7 0 cparasitic c=8f
xwvb8 vb8 0 cparasitic c=8f

* RELEASED
* ENVN has no DC path while DET_RST is low. The 100 Gohm node shunt gives it one for the
* operating point, far below the conductance of any node of the loop.
.option rshunt=1e11
vdet_rst det_rst 0 0

* TAPS AT REST
rsrc1p vcm tap1p 1.00k
rsrc1n vcm tap1n 1.00k
xdet1 tap1p tap1n envp1 envn1 vb4 vcm bias_en det_rst vdda 0 detector wscale=0.41008 bscale=1.00000 cfilter=0.3p drop1=0.55 drop4=0.39
rsrc2p vcm tap2p 1.35k
rsrc2n vcm tap2n 1.35k
xdet2 tap2p tap2n envp2 envn2 vb5 vcm bias_en det_rst vdda 0 detector wscale=0.30466 bscale=0.74294 cfilter=0.47p drop1=0.42 drop4=0.32
rsrc3p vcm tap3p 1.81k
rsrc3n vcm tap3n 1.81k
xdet3 tap3p tap3n envp3 envn3 vb6 vcm bias_en det_rst vdda 0 detector wscale=0.22635 bscale=0.55196 cfilter=0.5p drop1=0.39 drop4=0.33
rsrc4p vcm tap4p 2.44k
rsrc4n vcm tap4n 2.44k
xdet4 tap4p tap4n envp4 envn4 vb6 vcm bias_en det_rst vdda 0 detector wscale=0.22635 bscale=0.41008 cfilter=0.65p drop1=0.29 drop4=0.28
rsrc5p vcm tap5p 3.28k
rsrc5n vcm tap5n 3.28k
xdet5 tap5p tap5n envp5 envn5 vb7 vcm bias_en det_rst vdda 0 detector wscale=0.16816 bscale=0.30466 cfilter=0.68p drop1=0.25 drop4=0.30
rsrc6p vcm tap6p 4.42k
rsrc6n vcm tap6n 4.42k
xdet6 tap6p tap6n envp6 envn6 vb7 vcm bias_en det_rst vdda 0 detector wscale=0.16816 bscale=0.22635 cfilter=1.3p drop1=0.25 drop4=0.27
rsrc7p vcm tap7p 5.95k
rsrc7n vcm tap7n 5.95k
xdet7 tap7p tap7n envp7 envn7 vb8 vcm bias_en det_rst vdda 0 detector wscale=0.12494 bscale=0.16816 cfilter=1.0p drop1=0.25 drop4=0.29
rsrc8p vcm tap8p 8.00k
rsrc8n vcm tap8n 8.00k
xdet8 tap8p tap8n envp8 envn8 vb8 vcm bias_en det_rst vdda 0 detector wscale=0.12494 bscale=0.12494 cfilter=1.3p drop1=0.25 drop4=0.28
xload envp1 envn1 envp2 envn2 envp3 envn3 envp4 envn4 envp5 envn5 envp6 envn6 envp7 envn7 envp8 envn8 0 envelope_loads

* LOOP INJECTIONS
* Shunt currents into the filter nodes (x) and the stage 3 outputs (y). The n source of each
* pair is turned round, so one acmag on both drives the pair differentially.
ix1p 0 xdet1.filter_p dc 0 ac 0
ix1n xdet1.filter_n 0 dc 0 ac 0
iy1p 0 xdet1.out3p dc 0 ac 0
iy1n xdet1.out3n 0 dc 0 ac 0
ix2p 0 xdet2.filter_p dc 0 ac 0
ix2n xdet2.filter_n 0 dc 0 ac 0
iy2p 0 xdet2.out3p dc 0 ac 0
iy2n xdet2.out3n 0 dc 0 ac 0
ix3p 0 xdet3.filter_p dc 0 ac 0
ix3n xdet3.filter_n 0 dc 0 ac 0
iy3p 0 xdet3.out3p dc 0 ac 0
iy3n xdet3.out3n 0 dc 0 ac 0
ix4p 0 xdet4.filter_p dc 0 ac 0
ix4n xdet4.filter_n 0 dc 0 ac 0
iy4p 0 xdet4.out3p dc 0 ac 0
iy4n xdet4.out3n 0 dc 0 ac 0
ix5p 0 xdet5.filter_p dc 0 ac 0
ix5n xdet5.filter_n 0 dc 0 ac 0
iy5p 0 xdet5.out3p dc 0 ac 0
iy5n xdet5.out3n 0 dc 0 ac 0
ix6p 0 xdet6.filter_p dc 0 ac 0
ix6n xdet6.filter_n 0 dc 0 ac 0
iy6p 0 xdet6.out3p dc 0 ac 0
iy6n xdet6.out3n 0 dc 0 ac 0
ix7p 0 xdet7.filter_p dc 0 ac 0
ix7n xdet7.filter_n 0 dc 0 ac 0
iy7p 0 xdet7.out3p dc 0 ac 0
iy7n xdet7.out3n 0 dc 0 ac 0
ix8p 0 xdet8.filter_p dc 0 ac 0
ix8n xdet8.filter_n 0 dc 0 ac 0
iy8p 0 xdet8.out3p dc 0 ac 0
iy8n xdet8.out3n 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdet1.filter_p xdet1.filter_n xdet1.out3p xdet1.out3n xdet2.filter_p xdet2.filter_n xdet2.out3p xdet2.out3n
+ xdet3.filter_p xdet3.filter_n xdet3.out3p xdet3.out3n xdet4.filter_p xdet4.filter_n xdet4.out3p xdet4.out3n
+ xdet5.filter_p xdet5.filter_n xdet5.out3p xdet5.out3n xdet6.filter_p xdet6.filter_n xdet6.out3p xdet6.out3n
+ xdet7.filter_p xdet7.filter_n xdet7.out3p xdet7.out3n xdet8.filter_p xdet8.filter_n xdet8.out3p xdet8.out3n

* TWO INJECTIONS A DETECTOR
foreach k 1 2 3 4 5 6 7 8
  alter ix{$k}p acmag=1
  alter ix{$k}n acmag=1
  ac dec 40 10k 5g
  let x = v(xdet{$k}.filter_p) - v(xdet{$k}.filter_n)
  let y = v(xdet{$k}.out3p) - v(xdet{$k}.out3n)
  wrdata offset{$k}_x.txt x y
  alter ix{$k}p acmag=0
  alter ix{$k}n acmag=0

  alter iy{$k}p acmag=1
  alter iy{$k}n acmag=1
  ac dec 40 10k 5g
  let x = v(xdet{$k}.filter_p) - v(xdet{$k}.filter_n)
  let y = v(xdet{$k}.out3p) - v(xdet{$k}.out3n)
  wrdata offset{$k}_y.txt x y
  alter iy{$k}p acmag=0
  alter iy{$k}n acmag=0
end
.endc
.end
