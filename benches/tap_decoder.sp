mamori-link tap decoder bench

* -----------------------------------------------------------------------------
* tap_decoder.sp    Tap decoder selects against expected codes
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Supply and codes
* -----------------------------------------------------------------------------

* The supply net is not called vdd here. ngspice reads a node named vdd beyond
* the hundredth pin of an instance line as the parameter vdd.
vsupply   supply    0        {vdd}

* Codes as (pre, post):
* (0, 0), (0, 1), (0, 9), (2, 5), (1, 12), (3, 15), (4, 16), (4, 8), (7, 31), (0, 0)
vpre0     pre0_src  0 pwl(0n 0 12n 0 12.05n {vdd} 18n {vdd} 18.05n 0 24n 0
+ 24.05n {vdd} 27n {vdd} 27.05n 0)
vpre1     pre1_src  0 pwl(0n 0 9n 0 9.05n {vdd} 12n {vdd} 12.05n 0 15n 0
+ 15.05n {vdd} 18n {vdd} 18.05n 0 24n 0 24.05n {vdd} 27n {vdd} 27.05n 0)
vpre2     pre2_src  0 pwl(0n 0 18n 0 18.05n {vdd} 27n {vdd} 27.05n 0)
vpost0    post0_src 0 pwl(0n 0 3n 0 3.05n {vdd} 12n {vdd} 12.05n 0 15n 0
+ 15.05n {vdd} 18n {vdd} 18.05n 0 24n 0 24.05n {vdd} 27n {vdd} 27.05n 0)
vpost1    post1_src 0 pwl(0n 0 15n 0 15.05n {vdd} 18n {vdd} 18.05n 0 24n 0
+ 24.05n {vdd} 27n {vdd} 27.05n 0)
vpost2    post2_src 0 pwl(0n 0 9n 0 9.05n {vdd} 18n {vdd} 18.05n 0 24n 0
+ 24.05n {vdd} 27n {vdd} 27.05n 0)
vpost3    post3_src 0 pwl(0n 0 6n 0 6.05n {vdd} 9n {vdd} 9.05n 0 12n 0
+ 12.05n {vdd} 18n {vdd} 18.05n 0 21n 0 21.05n {vdd} 27n {vdd} 27.05n 0)
vpost4    post4_src 0 pwl(0n 0 18n 0 18.05n {vdd} 21n {vdd} 21.05n 0 24n 0
+ 24.05n {vdd} 27n {vdd} 27.05n 0)

rpre0     pre0_src  pre0      1k
rpre1     pre1_src  pre1      1k
rpre2     pre2_src  pre2      1k
rpost0    post0_src post0     1k
rpost1    post1_src post1     1k
rpost2    post2_src post2     1k
rpost3    post3_src post3     1k
rpost4    post4_src post4     1k

* -----------------------------------------------------------------------------
* Decoder and its slice loads
* -----------------------------------------------------------------------------

xdecoder pre0 pre1 pre2 post0 post1 post2 post3 post4 selmain0 selmain1
+ selmain2 selmain3 selmain4 selmain5 selmain6 selmain7 selmain8 selmain9
+ selmain10 selmain11 selmain12 selmain13 selmain14 selmain15 selmain16
+ selmain17 selmain18 selmain19 selmain20 selmain21 selmain22 selmain23
+ selmain24 selmain25 selmain26 selmain27 selmain28 selmain29 selmain30
+ selmain31 selpre0 selpre1 selpre2 selpre3 selpre4 selpre5 selpre6 selpre7
+ selpre8 selpre9 selpre10 selpre11 selpre12 selpre13 selpre14 selpre15
+ selpre16 selpre17 selpre18 selpre19 selpre20 selpre21 selpre22 selpre23
+ selpre24 selpre25 selpre26 selpre27 selpre28 selpre29 selpre30 selpre31
+ selpost0 selpost1 selpost2 selpost3 selpost4 selpost5 selpost6 selpost7
+ selpost8 selpost9 selpost10 selpost11 selpost12 selpost13 selpost14 selpost15
+ selpost16 selpost17 selpost18 selpost19 selpost20 selpost21 selpost22
+ selpost23 selpost24 selpost25 selpost26 selpost27 selpost28 selpost29
+ selpost30 selpost31 supply 0 tap_decoder

* Slices with quiet data into the termination
xslice0   0 supply supply selmain0  selpre0  selpost0  pad supply 0 tx_slice
xslice1   0 supply supply selmain1  selpre1  selpost1  pad supply 0 tx_slice
xslice2   0 supply supply selmain2  selpre2  selpost2  pad supply 0 tx_slice
xslice3   0 supply supply selmain3  selpre3  selpost3  pad supply 0 tx_slice
xslice4   0 supply supply selmain4  selpre4  selpost4  pad supply 0 tx_slice
xslice5   0 supply supply selmain5  selpre5  selpost5  pad supply 0 tx_slice
xslice6   0 supply supply selmain6  selpre6  selpost6  pad supply 0 tx_slice
xslice7   0 supply supply selmain7  selpre7  selpost7  pad supply 0 tx_slice
xslice8   0 supply supply selmain8  selpre8  selpost8  pad supply 0 tx_slice
xslice9   0 supply supply selmain9  selpre9  selpost9  pad supply 0 tx_slice
xslice10  0 supply supply selmain10 selpre10 selpost10 pad supply 0 tx_slice
xslice11  0 supply supply selmain11 selpre11 selpost11 pad supply 0 tx_slice
xslice12  0 supply supply selmain12 selpre12 selpost12 pad supply 0 tx_slice
xslice13  0 supply supply selmain13 selpre13 selpost13 pad supply 0 tx_slice
xslice14  0 supply supply selmain14 selpre14 selpost14 pad supply 0 tx_slice
xslice15  0 supply supply selmain15 selpre15 selpost15 pad supply 0 tx_slice
xslice16  0 supply supply selmain16 selpre16 selpost16 pad supply 0 tx_slice
xslice17  0 supply supply selmain17 selpre17 selpost17 pad supply 0 tx_slice
xslice18  0 supply supply selmain18 selpre18 selpost18 pad supply 0 tx_slice
xslice19  0 supply supply selmain19 selpre19 selpost19 pad supply 0 tx_slice
xslice20  0 supply supply selmain20 selpre20 selpost20 pad supply 0 tx_slice
xslice21  0 supply supply selmain21 selpre21 selpost21 pad supply 0 tx_slice
xslice22  0 supply supply selmain22 selpre22 selpost22 pad supply 0 tx_slice
xslice23  0 supply supply selmain23 selpre23 selpost23 pad supply 0 tx_slice
xslice24  0 supply supply selmain24 selpre24 selpost24 pad supply 0 tx_slice
xslice25  0 supply supply selmain25 selpre25 selpost25 pad supply 0 tx_slice
xslice26  0 supply supply selmain26 selpre26 selpost26 pad supply 0 tx_slice
xslice27  0 supply supply selmain27 selpre27 selpost27 pad supply 0 tx_slice
xslice28  0 supply supply selmain28 selpre28 selpost28 pad supply 0 tx_slice
xslice29  0 supply supply selmain29 selpre29 selpost29 pad supply 0 tx_slice
xslice30  0 supply supply selmain30 selpre30 selpost30 pad supply 0 tx_slice
xslice31  0 supply supply selmain31 selpre31 selpost31 pad supply 0 tx_slice
xterm     pad       0         rx_term

.control
set num_threads=1
tran 5p 30n
let vsup = v(supply)[0]
let high = 0.9*vsup
let low = 0.1*vsup
let decoder_errors = 0
let decoder_checks = 0

let failed = 0

* pre 0, post 0
let before = decoder_errors
foreach name selmain0 selmain1 selmain2 selmain3 selmain4 selmain5 selmain6
+ selmain7 selmain8 selmain9 selmain10 selmain11 selmain12 selmain13 selmain14
+ selmain15 selmain16 selmain17 selmain18 selmain19 selmain20 selmain21
+ selmain22 selmain23 selmain24 selmain25 selmain26 selmain27 selmain28
+ selmain29 selmain30 selmain31
  let level = -1
  meas tran level find v($name) at=2.8n
  let failed = failed + (level lt -0.5)
  let decoder_errors = decoder_errors + (level lt high)
  let decoder_checks = decoder_checks + 1
end
foreach name selpre0 selpre1 selpre2 selpre3 selpre4 selpre5 selpre6 selpre7
+ selpre8 selpre9 selpre10 selpre11 selpre12 selpre13 selpre14 selpre15
+ selpre16 selpre17 selpre18 selpre19 selpre20 selpre21 selpre22 selpre23
+ selpre24 selpre25 selpre26 selpre27 selpre28 selpre29 selpre30 selpre31
+ selpost0 selpost1 selpost2 selpost3 selpost4 selpost5 selpost6 selpost7
+ selpost8 selpost9 selpost10 selpost11 selpost12 selpost13 selpost14 selpost15
+ selpost16 selpost17 selpost18 selpost19 selpost20 selpost21 selpost22
+ selpost23 selpost24 selpost25 selpost26 selpost27 selpost28 selpost29
+ selpost30 selpost31
  let level = -1
  meas tran level find v($name) at=2.8n
  let failed = failed + (level lt -0.5)
  let decoder_errors = decoder_errors + (level gt low)
  let decoder_checks = decoder_checks + 1
end
let wrong = decoder_errors - before
echo "pre 0, post 0: $&wrong wrong selects"

* pre 0, post 1
let before = decoder_errors
foreach name selmain1 selmain2 selmain3 selmain4 selmain5 selmain6 selmain7
+ selmain8 selmain9 selmain10 selmain11 selmain12 selmain13 selmain14 selmain15
+ selmain16 selmain17 selmain18 selmain19 selmain20 selmain21 selmain22
+ selmain23 selmain24 selmain25 selmain26 selmain27 selmain28 selmain29
+ selmain30 selmain31 selpost0
  let level = -1
  meas tran level find v($name) at=5.8n
  let failed = failed + (level lt -0.5)
  let decoder_errors = decoder_errors + (level lt high)
  let decoder_checks = decoder_checks + 1
end
foreach name selmain0 selpre0 selpre1 selpre2 selpre3 selpre4 selpre5 selpre6
+ selpre7 selpre8 selpre9 selpre10 selpre11 selpre12 selpre13 selpre14 selpre15
+ selpre16 selpre17 selpre18 selpre19 selpre20 selpre21 selpre22 selpre23
+ selpre24 selpre25 selpre26 selpre27 selpre28 selpre29 selpre30 selpre31
+ selpost1 selpost2 selpost3 selpost4 selpost5 selpost6 selpost7 selpost8
+ selpost9 selpost10 selpost11 selpost12 selpost13 selpost14 selpost15
+ selpost16 selpost17 selpost18 selpost19 selpost20 selpost21 selpost22
+ selpost23 selpost24 selpost25 selpost26 selpost27 selpost28 selpost29
+ selpost30 selpost31
  let level = -1
  meas tran level find v($name) at=5.8n
  let failed = failed + (level lt -0.5)
  let decoder_errors = decoder_errors + (level gt low)
  let decoder_checks = decoder_checks + 1
end
let wrong = decoder_errors - before
echo "pre 0, post 1: $&wrong wrong selects"

* pre 0, post 9
let before = decoder_errors
foreach name selmain9 selmain10 selmain11 selmain12 selmain13 selmain14
+ selmain15 selmain16 selmain17 selmain18 selmain19 selmain20 selmain21
+ selmain22 selmain23 selmain24 selmain25 selmain26 selmain27 selmain28
+ selmain29 selmain30 selmain31 selpost0 selpost1 selpost2 selpost3 selpost4
+ selpost5 selpost6 selpost7 selpost8
  let level = -1
  meas tran level find v($name) at=8.8n
  let failed = failed + (level lt -0.5)
  let decoder_errors = decoder_errors + (level lt high)
  let decoder_checks = decoder_checks + 1
end
foreach name selmain0 selmain1 selmain2 selmain3 selmain4 selmain5 selmain6
+ selmain7 selmain8 selpre0 selpre1 selpre2 selpre3 selpre4 selpre5 selpre6
+ selpre7 selpre8 selpre9 selpre10 selpre11 selpre12 selpre13 selpre14 selpre15
+ selpre16 selpre17 selpre18 selpre19 selpre20 selpre21 selpre22 selpre23
+ selpre24 selpre25 selpre26 selpre27 selpre28 selpre29 selpre30 selpre31
+ selpost9 selpost10 selpost11 selpost12 selpost13 selpost14 selpost15
+ selpost16 selpost17 selpost18 selpost19 selpost20 selpost21 selpost22
+ selpost23 selpost24 selpost25 selpost26 selpost27 selpost28 selpost29
+ selpost30 selpost31
  let level = -1
  meas tran level find v($name) at=8.8n
  let failed = failed + (level lt -0.5)
  let decoder_errors = decoder_errors + (level gt low)
  let decoder_checks = decoder_checks + 1
end
let wrong = decoder_errors - before
echo "pre 0, post 9: $&wrong wrong selects"

* pre 2, post 5
let before = decoder_errors
foreach name selmain5 selmain6 selmain7 selmain8 selmain9 selmain10 selmain11
+ selmain12 selmain13 selmain14 selmain15 selmain18 selmain19 selmain20
+ selmain21 selmain22 selmain23 selmain24 selmain25 selmain26 selmain27
+ selmain28 selmain29 selmain30 selmain31 selpre16 selpre17 selpost0 selpost1
+ selpost2 selpost3 selpost4
  let level = -1
  meas tran level find v($name) at=11.8n
  let failed = failed + (level lt -0.5)
  let decoder_errors = decoder_errors + (level lt high)
  let decoder_checks = decoder_checks + 1
end
foreach name selmain0 selmain1 selmain2 selmain3 selmain4 selmain16 selmain17
+ selpre0 selpre1 selpre2 selpre3 selpre4 selpre5 selpre6 selpre7 selpre8
+ selpre9 selpre10 selpre11 selpre12 selpre13 selpre14 selpre15 selpre18
+ selpre19 selpre20 selpre21 selpre22 selpre23 selpre24 selpre25 selpre26
+ selpre27 selpre28 selpre29 selpre30 selpre31 selpost5 selpost6 selpost7
+ selpost8 selpost9 selpost10 selpost11 selpost12 selpost13 selpost14 selpost15
+ selpost16 selpost17 selpost18 selpost19 selpost20 selpost21 selpost22
+ selpost23 selpost24 selpost25 selpost26 selpost27 selpost28 selpost29
+ selpost30 selpost31
  let level = -1
  meas tran level find v($name) at=11.8n
  let failed = failed + (level lt -0.5)
  let decoder_errors = decoder_errors + (level gt low)
  let decoder_checks = decoder_checks + 1
end
let wrong = decoder_errors - before
echo "pre 2, post 5: $&wrong wrong selects"

* pre 1, post 12
let before = decoder_errors
foreach name selmain12 selmain13 selmain14 selmain15 selmain17 selmain18
+ selmain19 selmain20 selmain21 selmain22 selmain23 selmain24 selmain25
+ selmain26 selmain27 selmain28 selmain29 selmain30 selmain31 selpre16 selpost0
+ selpost1 selpost2 selpost3 selpost4 selpost5 selpost6 selpost7 selpost8
+ selpost9 selpost10 selpost11
  let level = -1
  meas tran level find v($name) at=14.8n
  let failed = failed + (level lt -0.5)
  let decoder_errors = decoder_errors + (level lt high)
  let decoder_checks = decoder_checks + 1
end
foreach name selmain0 selmain1 selmain2 selmain3 selmain4 selmain5 selmain6
+ selmain7 selmain8 selmain9 selmain10 selmain11 selmain16 selpre0 selpre1
+ selpre2 selpre3 selpre4 selpre5 selpre6 selpre7 selpre8 selpre9 selpre10
+ selpre11 selpre12 selpre13 selpre14 selpre15 selpre17 selpre18 selpre19
+ selpre20 selpre21 selpre22 selpre23 selpre24 selpre25 selpre26 selpre27
+ selpre28 selpre29 selpre30 selpre31 selpost12 selpost13 selpost14 selpost15
+ selpost16 selpost17 selpost18 selpost19 selpost20 selpost21 selpost22
+ selpost23 selpost24 selpost25 selpost26 selpost27 selpost28 selpost29
+ selpost30 selpost31
  let level = -1
  meas tran level find v($name) at=14.8n
  let failed = failed + (level lt -0.5)
  let decoder_errors = decoder_errors + (level gt low)
  let decoder_checks = decoder_checks + 1
end
let wrong = decoder_errors - before
echo "pre 1, post 12: $&wrong wrong selects"

* pre 3, post 15
let before = decoder_errors
foreach name selmain15 selmain19 selmain20 selmain21 selmain22 selmain23
+ selmain24 selmain25 selmain26 selmain27 selmain28 selmain29 selmain30
+ selmain31 selpre16 selpre17 selpre18 selpost0 selpost1 selpost2 selpost3
+ selpost4 selpost5 selpost6 selpost7 selpost8 selpost9 selpost10 selpost11
+ selpost12 selpost13 selpost14
  let level = -1
  meas tran level find v($name) at=17.8n
  let failed = failed + (level lt -0.5)
  let decoder_errors = decoder_errors + (level lt high)
  let decoder_checks = decoder_checks + 1
end
foreach name selmain0 selmain1 selmain2 selmain3 selmain4 selmain5 selmain6
+ selmain7 selmain8 selmain9 selmain10 selmain11 selmain12 selmain13 selmain14
+ selmain16 selmain17 selmain18 selpre0 selpre1 selpre2 selpre3 selpre4 selpre5
+ selpre6 selpre7 selpre8 selpre9 selpre10 selpre11 selpre12 selpre13 selpre14
+ selpre15 selpre19 selpre20 selpre21 selpre22 selpre23 selpre24 selpre25
+ selpre26 selpre27 selpre28 selpre29 selpre30 selpre31 selpost15 selpost16
+ selpost17 selpost18 selpost19 selpost20 selpost21 selpost22 selpost23
+ selpost24 selpost25 selpost26 selpost27 selpost28 selpost29 selpost30
+ selpost31
  let level = -1
  meas tran level find v($name) at=17.8n
  let failed = failed + (level lt -0.5)
  let decoder_errors = decoder_errors + (level gt low)
  let decoder_checks = decoder_checks + 1
end
let wrong = decoder_errors - before
echo "pre 3, post 15: $&wrong wrong selects"

* pre 4, post 16
let before = decoder_errors
foreach name selmain20 selmain21 selmain22 selmain23 selmain24 selmain25
+ selmain26 selmain27 selmain28 selmain29 selmain30 selmain31 selpre16 selpre17
+ selpre18 selpre19 selpost0 selpost1 selpost2 selpost3 selpost4 selpost5
+ selpost6 selpost7 selpost8 selpost9 selpost10 selpost11 selpost12 selpost13
+ selpost14 selpost15
  let level = -1
  meas tran level find v($name) at=20.8n
  let failed = failed + (level lt -0.5)
  let decoder_errors = decoder_errors + (level lt high)
  let decoder_checks = decoder_checks + 1
end
foreach name selmain0 selmain1 selmain2 selmain3 selmain4 selmain5 selmain6
+ selmain7 selmain8 selmain9 selmain10 selmain11 selmain12 selmain13 selmain14
+ selmain15 selmain16 selmain17 selmain18 selmain19 selpre0 selpre1 selpre2
+ selpre3 selpre4 selpre5 selpre6 selpre7 selpre8 selpre9 selpre10 selpre11
+ selpre12 selpre13 selpre14 selpre15 selpre20 selpre21 selpre22 selpre23
+ selpre24 selpre25 selpre26 selpre27 selpre28 selpre29 selpre30 selpre31
+ selpost16 selpost17 selpost18 selpost19 selpost20 selpost21 selpost22
+ selpost23 selpost24 selpost25 selpost26 selpost27 selpost28 selpost29
+ selpost30 selpost31
  let level = -1
  meas tran level find v($name) at=20.8n
  let failed = failed + (level lt -0.5)
  let decoder_errors = decoder_errors + (level gt low)
  let decoder_checks = decoder_checks + 1
end
let wrong = decoder_errors - before
echo "pre 4, post 16: $&wrong wrong selects"

* pre 4, post 8
let before = decoder_errors
foreach name selmain8 selmain9 selmain10 selmain11 selmain12 selmain13
+ selmain14 selmain15 selmain20 selmain21 selmain22 selmain23 selmain24
+ selmain25 selmain26 selmain27 selmain28 selmain29 selmain30 selmain31
+ selpre16 selpre17 selpre18 selpre19 selpost0 selpost1 selpost2 selpost3
+ selpost4 selpost5 selpost6 selpost7
  let level = -1
  meas tran level find v($name) at=23.8n
  let failed = failed + (level lt -0.5)
  let decoder_errors = decoder_errors + (level lt high)
  let decoder_checks = decoder_checks + 1
end
foreach name selmain0 selmain1 selmain2 selmain3 selmain4 selmain5 selmain6
+ selmain7 selmain16 selmain17 selmain18 selmain19 selpre0 selpre1 selpre2
+ selpre3 selpre4 selpre5 selpre6 selpre7 selpre8 selpre9 selpre10 selpre11
+ selpre12 selpre13 selpre14 selpre15 selpre20 selpre21 selpre22 selpre23
+ selpre24 selpre25 selpre26 selpre27 selpre28 selpre29 selpre30 selpre31
+ selpost8 selpost9 selpost10 selpost11 selpost12 selpost13 selpost14 selpost15
+ selpost16 selpost17 selpost18 selpost19 selpost20 selpost21 selpost22
+ selpost23 selpost24 selpost25 selpost26 selpost27 selpost28 selpost29
+ selpost30 selpost31
  let level = -1
  meas tran level find v($name) at=23.8n
  let failed = failed + (level lt -0.5)
  let decoder_errors = decoder_errors + (level gt low)
  let decoder_checks = decoder_checks + 1
end
let wrong = decoder_errors - before
echo "pre 4, post 8: $&wrong wrong selects"

* pre 7, post 31
let before = decoder_errors
foreach name selmain20 selmain21 selmain22 selmain23 selmain24 selmain25
+ selmain26 selmain27 selmain28 selmain29 selmain30 selmain31 selpre16 selpre17
+ selpre18 selpre19 selpost0 selpost1 selpost2 selpost3 selpost4 selpost5
+ selpost6 selpost7 selpost8 selpost9 selpost10 selpost11 selpost12 selpost13
+ selpost14 selpost15
  let level = -1
  meas tran level find v($name) at=26.8n
  let failed = failed + (level lt -0.5)
  let decoder_errors = decoder_errors + (level lt high)
  let decoder_checks = decoder_checks + 1
end
foreach name selmain0 selmain1 selmain2 selmain3 selmain4 selmain5 selmain6
+ selmain7 selmain8 selmain9 selmain10 selmain11 selmain12 selmain13 selmain14
+ selmain15 selmain16 selmain17 selmain18 selmain19 selpre0 selpre1 selpre2
+ selpre3 selpre4 selpre5 selpre6 selpre7 selpre8 selpre9 selpre10 selpre11
+ selpre12 selpre13 selpre14 selpre15 selpre20 selpre21 selpre22 selpre23
+ selpre24 selpre25 selpre26 selpre27 selpre28 selpre29 selpre30 selpre31
+ selpost16 selpost17 selpost18 selpost19 selpost20 selpost21 selpost22
+ selpost23 selpost24 selpost25 selpost26 selpost27 selpost28 selpost29
+ selpost30 selpost31
  let level = -1
  meas tran level find v($name) at=26.8n
  let failed = failed + (level lt -0.5)
  let decoder_errors = decoder_errors + (level gt low)
  let decoder_checks = decoder_checks + 1
end
let wrong = decoder_errors - before
echo "pre 7, post 31: $&wrong wrong selects"

* pre 0, post 0
let before = decoder_errors
foreach name selmain0 selmain1 selmain2 selmain3 selmain4 selmain5 selmain6
+ selmain7 selmain8 selmain9 selmain10 selmain11 selmain12 selmain13 selmain14
+ selmain15 selmain16 selmain17 selmain18 selmain19 selmain20 selmain21
+ selmain22 selmain23 selmain24 selmain25 selmain26 selmain27 selmain28
+ selmain29 selmain30 selmain31
  let level = -1
  meas tran level find v($name) at=29.8n
  let failed = failed + (level lt -0.5)
  let decoder_errors = decoder_errors + (level lt high)
  let decoder_checks = decoder_checks + 1
end
foreach name selpre0 selpre1 selpre2 selpre3 selpre4 selpre5 selpre6 selpre7
+ selpre8 selpre9 selpre10 selpre11 selpre12 selpre13 selpre14 selpre15
+ selpre16 selpre17 selpre18 selpre19 selpre20 selpre21 selpre22 selpre23
+ selpre24 selpre25 selpre26 selpre27 selpre28 selpre29 selpre30 selpre31
+ selpost0 selpost1 selpost2 selpost3 selpost4 selpost5 selpost6 selpost7
+ selpost8 selpost9 selpost10 selpost11 selpost12 selpost13 selpost14 selpost15
+ selpost16 selpost17 selpost18 selpost19 selpost20 selpost21 selpost22
+ selpost23 selpost24 selpost25 selpost26 selpost27 selpost28 selpost29
+ selpost30 selpost31
  let level = -1
  meas tran level find v($name) at=29.8n
  let failed = failed + (level lt -0.5)
  let decoder_errors = decoder_errors + (level gt low)
  let decoder_checks = decoder_checks + 1
end
let wrong = decoder_errors - before
echo "pre 0, post 0: $&wrong wrong selects"

if failed > 0
  echo "tap decoder bench: $&failed measures failed"
  quit 1
end
if decoder_checks <> 960
  echo "tap decoder bench: not every select was checked"
  quit 1
end

echo "decoder_errors = $&decoder_errors"
echo "decoder_checks = $&decoder_checks"
quit 0
.endc

.end
