* cmfb loop margin

* supply, trim at code 31
VDD vdd 0 {vdd}
VT0 trim0 0 {vdd}
VT1 trim1 0 {vdd}
VT2 trim2 0 {vdd}
VT3 trim3 0 {vdd}
VT4 trim4 0 {vdd}

* drive and load
VIP sip 0 1.0
VIN sin 0 1.0
VQP sqp 0 1.0
VQN sqn 0 1.0
RSIP sip iinp 1k
RSIN sin iinn 1k
RSQP sqp qinp 1k
RSQN sqn qinn 1k
CLIP ioutp 0 1p
CLIN ioutn 0 1p
CLQP qoutp 0 1p
CLQN qoutn 0 1p

* filter as in invif, each cmfb tie opened by a probe
XB vbn vbp vcm 0 vdd 0 bias_gen
X1 iinp iinn qinp qinn i1p i1n q1p q1n i1cmfb_out i1cmfb_in q1cmfb_out q1cmfb_in trim0 trim1 trim2 trim3 trim4 vcm vbn vbp vdd 0 complex_section
X2 i1p i1n q1p q1n i2p i2n q2p q2n i2cmfb_out i2cmfb_in q2cmfb_out q2cmfb_in trim0 trim1 trim2 trim3 trim4 vcm vbn vbp vdd 0 complex_section
X3 i2p i2n q2p q2n ioutp ioutn qoutp qoutn i3cmfb_out i3cmfb_in q3cmfb_out q3cmfb_in trim0 trim1 trim2 trim3 trim4 vcm vbn vbp vdd 0 complex_section
CWBN vbn 0 1p
CWBP vbp vdd 9p
CWCM vcm 0 9p
CWT0 trim0 0 0.5p
CWT1 trim1 0 0.5p
CWT2 trim2 0 0.5p
CWT3 trim3 0 0.5p
CWT4 trim4 0 0.5p

* two-injection probes, node x on the load gate side
VPI1 i1cmfb_in i1cmfb_out dc 0 ac 0
IPI1 0 i1cmfb_in dc 0 ac 0
VPQ1 q1cmfb_in q1cmfb_out dc 0 ac 0
IPQ1 0 q1cmfb_in dc 0 ac 0
VPI2 i2cmfb_in i2cmfb_out dc 0 ac 0
IPI2 0 i2cmfb_in dc 0 ac 0
VPQ2 q2cmfb_in q2cmfb_out dc 0 ac 0
IPQ2 0 q2cmfb_in dc 0 ac 0
VPI3 i3cmfb_in i3cmfb_out dc 0 ac 0
IPI3 0 i3cmfb_in dc 0 ac 0
VPQ3 q3cmfb_in q3cmfb_out dc 0 ac 0
IPQ3 0 q3cmfb_in dc 0 ac 0

.control
set num_threads=1
unset wr_vecnames
unset wr_singlescale
save vcm i1p i1n q1p q1n i2p i2n q2p q2n ioutp ioutn qoutp qoutn
+ i1cmfb_in q1cmfb_in i2cmfb_in q2cmfb_in i3cmfb_in q3cmfb_in
+ vpi1#branch vpq1#branch vpi2#branch vpq2#branch vpi3#branch vpq3#branch

foreach code 31 0
  if $code = 0
    alter vt0 dc = 0
    alter vt1 dc = 0
    alter vt2 dc = 0
    alter vt3 dc = 0
    alter vt4 dc = 0
  end

  * operating point, for the common-mode check in the post script
  op
  wrdata cmfb_op_code{$code}.txt v(vcm) v(i1p) v(i1n) v(q1p) v(q1n) v(i2p) v(i2n) v(q2p) v(q2n) v(ioutp) v(ioutn) v(qoutp) v(qoutn)
  destroy all

  foreach probe i1 q1 i2 q2 i3 q3
    alter @vp{$probe}[acmag] = 1
    ac dec 40 10k 1g
    wrdata cmfb_{$probe}_code{$code}_voltage.txt v({$probe}cmfb_in) i(vp{$probe})
    alter @vp{$probe}[acmag] = 0
    destroy all

    alter @ip{$probe}[acmag] = 1
    ac dec 40 10k 1g
    wrdata cmfb_{$probe}_code{$code}_current.txt v({$probe}cmfb_in) i(vp{$probe})
    alter @ip{$probe}[acmag] = 0
    destroy all
  end
end
.endc
.end
