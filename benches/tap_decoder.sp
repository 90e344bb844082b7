mamori-link tap decoder bench

* -----------------------------------------------------------------------------
* tap_decoder.sp    Tap decoder segment selects over every code
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Supply and codes
* -----------------------------------------------------------------------------

vsupply   vdd       0        {vdd}

* The eight code lines count in binary, post0 the least significant bit and
* pre2 the most, through all 256 codes at 2 ns a code
vpost0    post0_src 0 pulse(0 {vdd} 1.975n  50p 50p 1.95n   4n)
vpost1    post1_src 0 pulse(0 {vdd} 3.975n  50p 50p 3.95n   8n)
vpost2    post2_src 0 pulse(0 {vdd} 7.975n  50p 50p 7.95n   16n)
vpost3    post3_src 0 pulse(0 {vdd} 15.975n 50p 50p 15.95n  32n)
vpost4    post4_src 0 pulse(0 {vdd} 31.975n 50p 50p 31.95n  64n)
vpre0     pre0_src  0 pulse(0 {vdd} 63.975n 50p 50p 63.95n  128n)
vpre1     pre1_src  0 pulse(0 {vdd} 127.975n 50p 50p 127.95n 256n)
vpre2     pre2_src  0 pulse(0 {vdd} 255.975n 50p 50p 255.95n 512n)

rpost0    post0_src post0     1k
rpost1    post1_src post1     1k
rpost2    post2_src post2     1k
rpost3    post3_src post3     1k
rpost4    post4_src post4     1k
rpre0     pre0_src  pre0      1k
rpre1     pre1_src  pre1      1k
rpre2     pre2_src  pre2      1k

* -----------------------------------------------------------------------------
* Decoder and its slice loads
* -----------------------------------------------------------------------------

xdecoder pre0 pre1 pre2 post0 post1 post2 post3 post4
+ selmain0 selmain1 selmain2 selmain3 selmain4 selmain5 selmain6 selmain7
+ selmain8 selpre0 selpre1 selpre2 selpre3 selpre4 selpre5 selpre6 selpre7
+ selpre8 selpost0 selpost1 selpost2 selpost3 selpost4 selpost5 selpost6
+ selpost7 selpost8 vdd 0 tap_decoder

* Segments with quiet data into the termination
xseg0     0 vdd vdd selmain0 selpre0 selpost0 pad vdd 0 tx_slice m=1
xseg1     0 vdd vdd selmain1 selpre1 selpost1 pad vdd 0 tx_slice m=2
xseg2     0 vdd vdd selmain2 selpre2 selpost2 pad vdd 0 tx_slice m=4
xseg3     0 vdd vdd selmain3 selpre3 selpost3 pad vdd 0 tx_slice m=8
xseg4     0 vdd vdd selmain4 selpre4 selpost4 pad vdd 0 tx_slice m=1
xseg5     0 vdd vdd selmain5 selpre5 selpost5 pad vdd 0 tx_slice m=1
xseg6     0 vdd vdd selmain6 selpre6 selpost6 pad vdd 0 tx_slice m=2
xseg7     0 vdd vdd selmain7 selpre7 selpost7 pad vdd 0 tx_slice m=1
xseg8     0 vdd vdd selmain8 selpre8 selpost8 pad vdd 0 tx_slice m=12
xterm     pad       0         rx_term

.control
set num_threads=1
save v(vdd) v(selmain0) v(selmain1) v(selmain2) v(selmain3) v(selmain4)
+ v(selmain5) v(selmain6) v(selmain7) v(selmain8) v(selpre0) v(selpre1)
+ v(selpre2) v(selpre3) v(selpre4) v(selpre5) v(selpre6) v(selpre7) v(selpre8)
+ v(selpost0) v(selpost1) v(selpost2) v(selpost3) v(selpost4) v(selpost5)
+ v(selpost6) v(selpost7) v(selpost8)
tran 10p 512n
linearize

let vsup = v(vdd)[0]
let high = 0.9*vsup
let low = 0.1*vsup
let decoder_errors = 0
let decoder_checks = 0

* Sample 1.5 ns into each code, on the 10 ps grid of linearize
let last = floor((255 + 0.75)*2n/10p + 0.5)
if length(time) < last + 1
  echo "tap decoder bench: the run ended before the last code"
  quit 1
end

* -----------------------------------------------------------------------------
* Expected selects
* -----------------------------------------------------------------------------

* Post codes above 16 saturate at 16 and pre codes above 4 at 4, so every code
* has exactly one select high in every segment
let code = 0
while code < 256
  let index = floor((code + 0.75)*2n/10p + 0.5)
  let post = code - 32*floor(code/32)
  let pre = floor(code/32)
  let post_all = floor(post/16)
  let pre_all = floor(pre/4)

  let segment = 0
  while segment < 9
    let want_pre = 0
    let want_post = 0
    if segment < 4
      let weight = 2^segment
      let bit = floor(post/weight) - 2*floor(post/(2*weight))
      let want_post = bit + post_all - bit*post_all
    end
    if segment = 4
      let want_post = post_all
    end
    if segment = 5 | segment = 6
      let weight = 2^(segment - 5)
      let bit = floor(pre/weight) - 2*floor(pre/(2*weight))
      let want_pre = bit + pre_all - bit*pre_all
    end
    if segment = 7
      let want_pre = pre_all
    end
    let want_main = 1 - want_pre - want_post

    let level = v(selmain$&segment)[index]
    let decoder_errors = decoder_errors + want_main*(level lt high) + (1 - want_main)*(level gt low)
    let level = v(selpre$&segment)[index]
    let decoder_errors = decoder_errors + want_pre*(level lt high) + (1 - want_pre)*(level gt low)
    let level = v(selpost$&segment)[index]
    let decoder_errors = decoder_errors + want_post*(level lt high) + (1 - want_post)*(level gt low)
    let decoder_checks = decoder_checks + 3

    let segment = segment + 1
  end
  let code = code + 1
end

if decoder_checks <> 6912
  echo "tap decoder bench: not every select was checked"
  quit 1
end

echo "decoder_errors = $&decoder_errors"
echo "decoder_checks = $&decoder_checks"
quit 0
.endc

.end
