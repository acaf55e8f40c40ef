* Bandgap loop alone, as the rest of the reference loads it, powered up at
* -40, 27 and 85 C for the temperature figures of VREF and VCMP

vsupply vsupply_src 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply vsupply_src vdda 10

xbandgap vdda 0 base c1 c2 vref vcmp ptat bandgap
xerror_amp vdda 0 c1 c2 vref nbias0 error_amp
xbias vdda 0 ptat nbias0 nbias1 nbias2 nbias3 bias
xstartup vdda 0 ptat c1 c2 vref base ready startup

* bias users and the gates on vref and vcmp
xvi_bias nbias1 nbias1 vdda vdda sg13_hv_pmos w=2u l=4u
xmirror_bias nbias2 nbias2 vdda vdda sg13_hv_pmos w=2u l=4u
xvref_load 0 vref 0 0 sg13_hv_nmos w=10u l=10u
xvcmp_load 0 vcmp 0 0 sg13_hv_nmos w=10u l=10u

.control
set num_threads=1
save v(vref) v(vcmp)
foreach t -40 27 85
  option temp = $t
  tran 10n 30u 0 10n uic
  let t_last = time[length(time) - 1]
  if t_last lt 30u * 0.999
    echo "Error: the core power-up at $t C stopped at $&t_last s"
  end
  meas tran vref_at avg v(vref) from=29u to=30u
  meas tran vcmp_at avg v(vcmp) from=29u to=30u
  echo "core_vref_$t = $&vref_at"
  echo "core_vcmp_$t = $&vcmp_at"
end
.endc
