* ---- @ARC@: bisection of @VAR@ in ps over [@LO@ (fail), @HI@ (pass)]; a passing low end gives status @LOPASS@
* (ngspice prints set variables to 6 digits, so times are kept in ps; the PWL is built as a vector)
* k starts at 1 when the high end is the relaxed trial that already passed before this block
set lo = @LO@
set hi = @HI@
set st = "none"
set conv = 0
set k = @K0@
set n = 0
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
  if $k eq 0
    if $ok eq 0
      set st = "unbracketed"
      set run = 0
    end
  end
  if $k eq 1
    if $ok eq 1
      set st = "@LOPASS@"
      set run = 0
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
  let kv = $k + 1
  set k = "$&kv"
end
let wv = $hi - $lo
echo "BC arc=@ARC@ status=$st value=$hi width=$&wv count=$n lo=$lo hi=$hi unit=ps"
set @SAVE@ = "$hi"
set @SAVE@_ok = "$conv"
