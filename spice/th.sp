.subckt th holdp holdn folp foln fol_outp fol_outn vcm hcm hcmb ib_fol1 ib_fol2 ben benb vdda vss

* HOLD CAPACITORS
xc3p holdp vss cap_cmim w=63.2u l=63.2u ; 6 pF, 1.5 fF/um2
xc3n holdn vss cap_cmim w=63.2u l=63.2u ; 6 pF, 1.5 fF/um2

* HOLD AT VCM
xmhpn holdp hcm vcm vss sg13_hv_nmos w=1u l=0.45u ; settles 6 pF within the wake-up wait, small injection
xmhpp holdp hcmb vcm vdda sg13_hv_pmos w=2u l=0.4u ; settles 6 pF within the wake-up wait, small injection
xmhnn holdn hcm vcm vss sg13_hv_nmos w=1u l=0.45u ; settles 6 pF within the wake-up wait, small injection
xmhnp holdn hcmb vcm vdda sg13_hv_pmos w=2u l=0.4u ; settles 6 pF within the wake-up wait, small injection

* FOLLOWERS
* The op-amp outputs are pins of their own, joined to folp and foln by the parent, so that the
* loops bench can break each follower there.
* The nulling gates are short, with a PMOS six times the NMOS width, so the zero's resistance
* stays between 2.0 and 2.7 kOhm at ff, -40 C over the whole held range. The default gates fall to
* 0.8 kOhm there at the low end, where only their NMOS conducts, and left the margin near 43 deg.
xfp holdp folp fol_outp ib_fol1 ben benb vdda vss opamp tails=3 fold=2 miller=0.75 nulling_wn=0.5u nulling_wp=3u nulling_l=0.45u ; 120 uA of slew current into 3.6 pF, so a full-scale step ends inside P3
xfn holdn foln fol_outn ib_fol2 ben benb vdda vss opamp tails=3 fold=2 miller=0.75 nulling_wn=0.5u nulling_wp=3u nulling_l=0.45u ; matches xfp

* WIRE LOADS
xwp holdp vss cparasitic c=50f
xwn holdn vss cparasitic c=50f
xwfp folp vss cparasitic c=50f
xwfn foln vss cparasitic c=50f
.ends th
