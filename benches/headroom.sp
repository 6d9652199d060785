Numbat-Tune headroom of every current source in the transconductors and CMFB amplifiers
.include ../spice/numbat.sp
.include harness.inc
xdut vdd 0 en iref d5 d4 d3 d2 d1 d0 inp inn outp outn vcm tune osc numbat

vvdd vdd 0 {vdd}
ven enin 0 {vdd}
venir irenin 0 {vdd}

* Least VDS - VDSAT over the tails and loads of gm1 to gm4, and the tails and VCMFB masters of both CMFB
* amplifiers, at codes 16 and 63 with the input common mode 0.1 V below and above VCM. A transconductor's tail
* is fifteen stacks of three units, and a stack leaves saturation with its top device, so only the tops are read.
.control
let least = 1
foreach code 16 63
  let bit5 = floor($code / 32)
  let bit4 = floor($code / 16) - 2 * floor($code / 32)
  let bit3 = floor($code / 8) - 2 * floor($code / 16)
  let bit2 = floor($code / 4) - 2 * floor($code / 8)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit0 = $code - 2 * floor($code / 2)
  alter eb5 gain = $&bit5
  alter eb4 gain = $&bit4
  alter eb3 gain = $&bit3
  alter eb2 gain = $&bit2
  alter eb1 gain = $&bit1
  alter eb0 gain = $&bit0
  foreach shift -0.1 0.1
    alter vicm dc = $shift
    op
    let here = 1
    foreach ota xgm1 xgm2 xgm3 xgm4
      foreach unit xt1a xt2a xt3a xt4a xt5a xt6a xt7a xt8a xt9a xt10a xt11a xt12a xt13a xt14a xt15a
        let margin = @n.xdut.{$ota}.{$unit}.nsg13_lv_nmos[vds] - @n.xdut.{$ota}.{$unit}.nsg13_lv_nmos[vdss]
        if margin < here
          let here = margin
          set worst = "$ota $unit"
        end
      end
      foreach unit xlp1 xlp2 xlp3 xlp4 xlp5 xln1 xln2 xln3 xln4 xln5
        let margin = @n.xdut.{$ota}.{$unit}.nsg13_lv_pmos[vds] - @n.xdut.{$ota}.{$unit}.nsg13_lv_pmos[vdss]
        if margin < here
          let here = margin
          set worst = "$ota $unit"
        end
      end
    end
    foreach amp xcm1 xcm2
      foreach unit xta1 xta2 xtb1 xtb2
        let margin = @n.xdut.{$amp}.{$unit}.nsg13_lv_nmos[vds] - @n.xdut.{$amp}.{$unit}.nsg13_lv_nmos[vdss]
        if margin < here
          let here = margin
          set worst = "$amp $unit"
        end
      end
      foreach unit xp1 xp2 xp3 xp4
        let margin = @n.xdut.{$amp}.{$unit}.nsg13_lv_pmos[vds] - @n.xdut.{$amp}.{$unit}.nsg13_lv_pmos[vdss]
        if margin < here
          let here = margin
          set worst = "$amp $unit"
        end
      end
    end
    let vcm_now = v(vcm)
    echo "code $code, input common mode VCM $shift V: VCM $&vcm_now V, least margin $&here V at $worst"
    let least = min(least, here)
  end
end
echo "sat_margin_v = $&least"
.endc
.end
