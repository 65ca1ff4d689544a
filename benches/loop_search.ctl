*ng_script
* ------------------------------------------------------------------------------
* loop_search.ctl -- one step of the trim code and vctl search
* ------------------------------------------------------------------------------
* The first line makes ngspice run this file as commands, not read it as a
* circuit. The deck holds the sources vc5 to vc0 and vctl, sets vddv,
* search_target, search_code, search_passes, search_vctl_steps and
* search_stage = 0, and sources this file once. After each run at $code and
* $vc it sets search_figure (stage 1, code) or search_gain (stage 2, vctl)
* and sources it again, until stage 3 holds the code and vctl found.
*
* A deck whose vctl runs read search_figure exactly as its code runs do sets
* search_reuse = 1, and a later code search then takes the last vctl run as
* its run at the code found before. On entering stage 2, search_figure holds
* the figure of the last run of a bisection over 0 to 63, which is the run
* before in every case but a later code search that has stepped.

* ------------------------------------------------------------------------------
* Start
* ------------------------------------------------------------------------------
* search_passes is the number of code searches, each followed by a vctl
* search. With none, vctl alone is searched at search_code.
set search_enter = 0
set search_ran = 1
if $search_stage = 0
  set search_ran = 0
  set code = $search_code
  set vc = 0.6
  set search_codes_done = 0
  if $search_passes > 0
    set search_enter = 1
  else
    set search_enter = 2
  end
end

* ------------------------------------------------------------------------------
* vctl
* ------------------------------------------------------------------------------
* The last vctl run is the one kept, so the figures a deck read there belong
* to the code and vctl found.
if $search_stage = 2
  if $search_gain < 1
    set search_vctl_low = $vc
  else
    set search_vctl_high = $vc
  end
  if $search_vctl_step < $search_vctl_steps
    let v = ($search_vctl_low + $search_vctl_high)/2
    set vc = "$&v"
    let step = $search_vctl_step + 1
    set search_vctl_step = "$&step"
  else
    if $search_codes_done < $search_passes
      set search_enter = 1
    else
      set search_stage = 3
    end
  end
end

* ------------------------------------------------------------------------------
* Code search entry
* ------------------------------------------------------------------------------
* Every code search starts at $code over 0 to 63. A later one starts at the
* code found before and steps from it one code at a time, up to
* search_code_walk codes, then bisects what is left. A vctl search moves the
* figure by a code or two, so the steps bracket the target in a run or two
* where a bisection takes six.
set search_code_walk = 3
if $search_enter = 1
  set search_stage = 1
  set search_low = 0
  set search_high = 63
  set search_have_low = 0
  set search_have_high = 0
  set search_start = $code
  set search_walk = 0
  let done = $search_codes_done + 1
  set search_codes_done = "$&done"
  if $search_codes_done > 1
    set search_walk = $search_code_walk
    if $?search_reuse = 0
      set search_ran = 0
    else
      if $search_reuse = 0
        set search_ran = 0
      end
    end
  else
    set search_ran = 0
  end
end

* ------------------------------------------------------------------------------
* Code
* ------------------------------------------------------------------------------
* The figure falls as the code rises, so a figure above the target raises the
* lower bound. The nearer of the two codes around the target is kept.
if $search_stage = 1
  if $search_ran = 1
    if $search_figure > $search_target
      set search_low = $code
      set search_figure_low = $search_figure
      set search_have_low = 1
    else
      set search_high = $code
      set search_figure_high = $search_figure
      set search_have_high = 1
    end
    if $search_high - $search_low > 1
      if $search_walk > 0
        if $search_figure > $search_target
          let c = $code + 1
        else
          let c = $code - 1
        end
        let walk = $search_walk - 1
        set search_walk = "$&walk"
      else
        let c = floor(($search_low + $search_high)/2)
      end
      set code = "$&c"
    else
      if $search_have_low = 0
        set code = $search_high
      else
        if $search_have_high = 0
          set code = $search_low
        else
          let error_low = ($search_figure_low) - ($search_target)
          let error_high = ($search_target) - ($search_figure_high)
          if error_low < error_high
            set code = $search_low
          else
            set code = $search_high
          end
        end
      end
      set search_enter = 2
      if $search_codes_done > 1
        set search_enter = 4
      end
    end
  end
end

* ------------------------------------------------------------------------------
* End of a later code search
* ------------------------------------------------------------------------------
* With the code found before, the vctl search would repeat the last one from
* the same bracket, so the last vctl run is kept. Otherwise the figure of the
* run that a bisection from the same start ends on is replayed, because a
* deck may take the first vctl sweep's band from it. The frequency is
* monotonic in the code, so that run is one of the two codes around the
* target.
if $search_enter = 4
  if $code = $search_start
    set search_enter = 0
    set search_stage = 3
  else
    set search_enter = 2
    let path_low = 0
    let path_high = 63
    let path_code = $search_start
    let path_last = path_code
    dowhile path_high - path_low > 1
      let path_last = path_code
      if path_code > $search_low
        let path_high = path_code
      else
        let path_low = path_code
      end
      let path_code = floor((path_low + path_high)/2)
    end
    if path_last = $search_low
      set search_figure = $search_figure_low
    else
      set search_figure = $search_figure_high
    end
  end
end

* ------------------------------------------------------------------------------
* vctl search entry
* ------------------------------------------------------------------------------
if $search_enter = 2
  set search_stage = 2
  set search_vctl_low = 0.3
  set search_vctl_high = 1.0
  let v = ($search_vctl_low + $search_vctl_high)/2
  set vc = "$&v"
  set search_vctl_step = 1
end

* ------------------------------------------------------------------------------
* Code bits and vctl
* ------------------------------------------------------------------------------
let c = $code
let bit5 = $vddv*(floor(c/32) - 2*floor(c/64))
let bit4 = $vddv*(floor(c/16) - 2*floor(c/32))
let bit3 = $vddv*(floor(c/8) - 2*floor(c/16))
let bit2 = $vddv*(floor(c/4) - 2*floor(c/8))
let bit1 = $vddv*(floor(c/2) - 2*floor(c/4))
let bit0 = $vddv*(c - 2*floor(c/2))
alter vc5 dc = $&bit5
alter vc4 dc = $&bit4
alter vc3 dc = $&bit3
alter vc2 dc = $&bit2
alter vc1 dc = $&bit1
alter vc0 dc = $&bit0
alter vctl dc = $vc
