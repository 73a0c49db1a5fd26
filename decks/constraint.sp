* ---- @ARC@: bisection of @VAR@ in ps over [@LO@ (fail), @HI@ (pass)]; a passing low end gives status @LOPASS@
* (ngspice prints set variables to 6 digits, so times are kept in ps; the PWL is built as a vector)
* k starts at 1 when the high end is the relaxed trial that already passed before this block.
* A warm bracket that does not bracket moves outward: a failing high end becomes the low end and
* the high end steps up by the step, a passing low end becomes the high end and the low end steps
* down; the step doubles each time, the ends stay within [@LOMIN@, @HIMAX@], at most @GROWMAX@ moves.
set lo = @LO@
set hi = @HI@
set step = @STEP@
set st = "none"
set conv = 0
set k = @K0@
set n = 0
set g = 0
set lofail = 0
set run = 1
while $run > 0
  if $k eq 0
    set x = "$hi"
  end
  if $k eq 1
    set x = "$lo"
  end
  if $k gt 1
    let xv = ($lo + $hi) / 2
    set x = "$&xv"
  end
@TRIAL@
  let nv = $n + 1
  set n = "$&nv"
  let knv = $k + 1
  set knext = "$&knv"
  if $k eq 0
    if $ok eq 0
      set st = "unbracketed"
      set run = 0
      if $g lt @GROWMAX@
        if $hi lt @HIMAX@
          set st = "none"
          set run = 1
          set lo = "$hi"
          set lofail = 1
          let hv = $hi + $step
          if hv gt @HIMAX@
            let hv = @HIMAX@
          end
          set hi = "$&hv"
          let sv = $step * 2
          set step = "$&sv"
          let gv = $g + 1
          set g = "$&gv"
          set knext = 0
        end
      end
    else
      if $lofail eq 1
        set knext = 2
      end
    end
  end
  if $k eq 1
    if $ok eq 1
      set st = "@LOPASS@"
      set run = 0
      if $g lt @GROWMAX@
        if $lo gt @LOMIN@
          set st = "none"
          set run = 1
          set hi = "$lo"
          let lv = $lo - $step
          if lv lt @LOMIN@
            let lv = @LOMIN@
          end
          set lo = "$&lv"
          let sv = $step * 2
          set step = "$&sv"
          let gv = $g + 1
          set g = "$&gv"
          set knext = 1
        end
      end
    end
  end
  if $k gt 1
    if $ok eq 1
      set hi = "$x"
    else
      set lo = "$x"
    end
    let wv = $hi - $lo
    set w = "$&wv"
    if $w le @TOL@
      set st = "converged"
      set conv = 1
      set run = 0
    else
      if $k ge @KMAX@
        set st = "unconverged"
        set run = 0
      end
    end
  end
  set k = "$knext"
end
let wv = $hi - $lo
echo "BC arc=@ARC@ status=$st value=$hi width=$&wv count=$n lo=$lo hi=$hi moves=$g unit=ps"
set @SAVE@ = "$hi"
set @SAVE@_ok = "$conv"
