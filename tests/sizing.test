namespace eval sizing_test {
    variable driver [file join $::root benches sizing]
    variable cases [file join $::root tests cases]
    variable scratch [file join $::root build tests sizing]
    file mkdir $scratch

    proc python {expression} {
        variable driver
        exec python3 -c "import sys\nsys.path.insert(0, sys.argv\[1\])\nimport sizing\nprint($expression)" $driver
    }

    # a Python program with sizing imported, the cases folder in cases and the helpers below
    proc script {code} {
        variable driver
        variable cases
        set helpers {
import json
import random
from fractions import Fraction
from pathlib import Path
cases = Path(sys.argv[2])

def rows(**changes):
    results = json.loads((cases / 'sizing_static_rows.json').read_text())
    for key, value in changes.items():
        corner, name = key.split('__')
        results[corner][name] = value
    return results

def candidates():
    result = []
    for entry in json.loads((cases / 'sizing_candidates.json').read_text()):
        pair, sink, shift, reference, clock = entry['point']
        result.append(dict(entry, point=sizing.Point(float(pair), Fraction(sink), shift, reference, clock),
                           limit_cold=sizing.Rate(*entry['limit_cold']), hardened=sizing.Rate(*entry['hardened'])))
    return result

def landed():
    return sizing.Point(40.0, Fraction(1, 16), 1.0, 1.0, 2)

def samples(**changes):
    values = {seed: -0.020 for seed in sizing.SEEDS}
    values.update({int(seed[1:]): value for seed, value in changes.items()})
    return values
}
        exec python3 - $driver $cases << "import sys\nsys.path.insert(0, sys.argv\[1\])\nimport sizing\n$helpers\n$code"
    }

    ::test sizing-worst-vgs-off {the greatest VGS_off is the worst, in either order} -body {
        python {sizing.worst('vgs_off', [-0.012, -0.031]), sizing.worst('vgs_off', [-0.031, -0.012])}
    } -result {-0.012 -0.012}

    ::test sizing-worst-swing {the least swing is the worst, in either order} -body {
        python {sizing.worst('swing', [0.62, 0.71]), sizing.worst('swing', [0.71, 0.62])}
    } -result {0.62 0.62}

    ::test sizing-worst-margin {the least margin is the worst, in either order} -body {
        python {sizing.worst('margin', [0.071, 0.048]), sizing.worst('margin', [0.048, 0.071])}
    } -result {0.048 0.048}

    ::test sizing-worst-delay {the greatest delay is the worst, in either order} -body {
        python {sizing.worst('delay', [5.3e-10, 1.7e-09]), sizing.worst('delay', [1.7e-09, 5.3e-10])}
    } -result {1.7e-09 1.7e-09}

    ::test sizing-worst-kind {a figure without a worst sense fails} -body {
        list [catch {python {sizing.worst('current', [1, 2])}} message] $message
    } -match glob -result {1 {*current is not a figure with a worst value*}}

    ::test sizing-window-least {the window is the least of the three margins, whichever margin holds it} -body {
        script {
print(sizing.window({'tail_buf': 0.114, 'tail_lat': 0.107, 'sink': 0.063}),
      sizing.window({'tail_buf': 0.063, 'tail_lat': 0.107, 'sink': 0.114}),
      sizing.window({'tail_buf': 0.114, 'tail_lat': 0.063, 'sink': 0.107}))
        }
    } -result {0.063 0.063 0.063}

    ::test sizing-mismatch-worst {the greatest sample is the mismatch worst, from the first seed or the last} -body {
        script {
print(sizing.mismatch_summary(samples(s1=-0.004))['worst'], sizing.mismatch_summary(samples(s30=-0.004))['worst'])
        }
    } -result {-0.004 -0.004}

    ::test sizing-read {a result line reads as state, figure and value} -body {
        python {sizing.read_figures('Doing analysis\nsizing 2 swing_buf 7.01E-01\n')}
    } -result {{'swing_buf': {2: 0.701}}}

    ::test sizing-read-garbled {a garbled value fails and does not read as zero} -body {
        list [catch {python {sizing.read_figures('sizing 1 swing_buf 0.7O1\n')}} message] $message
    } -match glob -result {1 {*garbled result on line 1*}}

    ::test sizing-read-empty {a result without its value fails} -body {
        list [catch {python {sizing.read_figures('sizing 1 vgs_off_buf \n')}} message] $message
    } -match glob -result {1 {*garbled result on line 1*}}

    ::test sizing-read-nan {a value that is not a number fails} -body {
        list [catch {python {sizing.read_figures('sizing 3 tail_margin_buf nan\n')}} message] $message
    } -match glob -result {1 {*garbled result on line 1*}}

    ::test sizing-read-meas {a failed measurement fails, because it leaves the previous value behind} -body {
        list [catch {python {sizing.read_figures(' meas tran tail_at find tail at=29n failed!\n')}} message] $message
    } -match glob -result {1 {*ngspice reported a problem on line 1*}}

    # bisection decks
    ::test sizing-search-read {a search figure in GHz reads as MHz} -body {
        python {sizing.read_search('search at 282.8 MHz: 6 crossings\nsearch at 672.7 MHz: 2 crossings\ntoggle_ghz = 0.294567\n', 'toggle_ghz')}
    } -result {Rate(megahertz=294.567, below=False)}

    ::test sizing-search-below {a search that never passed gives its lowest step as a bound, not a figure} -body {
        python {sizing.read_search('search at 70.7 MHz: worst VGS_off 12 mV\nsearch at 29.7 MHz: worst VGS_off 3 mV\n', 'hardened_ghz')}
    } -result {Rate(megahertz=29.7, below=True)}

    ::test sizing-search-never-failed {a search that never failed is undecided and fails} -body {
        list [catch {python {sizing.read_search('search at 282.8 MHz: 6 crossings\ntoggle_ghz = 1.59\nnote: the divider divided at every step, up to 1590 MHz\n', 'toggle_ghz')}} message] $message
    } -match glob -result {1 {*the search is undecided, line 3*}}

    ::test sizing-search-garbled {a garbled search figure fails} -body {
        list [catch {python {sizing.read_search('search at 282.8 MHz: 6 crossings\ntoggle_ghz = 0.29O\n', 'toggle_ghz')}} message] $message
    } -match glob -result {1 {*garbled result on line 2*}}

    ::test sizing-search-empty {a run without a search step fails} -body {
        list [catch {python {sizing.read_search('Circuit: speed_cmllat_x1\n', 'toggle_ghz')}} message] $message
    } -match glob -result {1 {*no search step*}}

    # static filters
    ::test sizing-filter-pass {the landed rows pass every static filter} -body {
        script {print(sizing.static_refusal(rows()))}
    } -result None

    ::test sizing-filter-sink {a sink margin of 49.9 mV at ss is refused and one of 50.0 mV is kept} -body {
        script {print(sizing.static_refusal(rows(ss__sink=0.0499)), sizing.static_refusal(rows(ss__sink=0.0500)))}
    } -result {window None}

    ::test sizing-filter-tail {a tail margin just under 50 mV at ss is refused, in the stack or in the buffer} -body {
        script {print(sizing.static_refusal(rows(ss__tail_lat=0.0499)), sizing.static_refusal(rows(ss__tail_buf=0.0499)))}
    } -result {window window}

    ::test sizing-filter-window-corner {the window filters at ss only, and the other corners only report it} -body {
        script {print(sizing.static_refusal(rows(ss_cold__sink=0.030, tt__tail_lat=0.030)))}
    } -result None

    ::test sizing-filter-vgs-off {VGS_off of +0.1 mV at any corner is refused} -body {
        script {print([sizing.static_refusal(rows(**{f'{corner}__vgs_off': 0.0001})) for corner in sizing.CORNERS])}
    } -result {['vgs_off', 'vgs_off', 'vgs_off']}

    ::test sizing-filter-swing-logic {a swing under 450 mV and a wrong logic value are refused} -body {
        script {print(sizing.static_refusal(rows(tt__swing=0.4499)), sizing.static_refusal(rows(ss_cold__logic=False)))}
    } -result {swing logic}

    ::test sizing-filter-corner-missing {rows without one corner fail} -body {
        list [catch {script {
results = rows()
del results['ss']
sizing.static_refusal(results)
        }} message] $message
    } -match glob -result {1 {*static rows of*}}

    # mismatch
    ::test sizing-mismatch-above {one sample at +0.1 mV refuses its candidate, and samples at or below 0 V keep it} -body {
        script {print(sizing.mismatch_summary(samples(s17=0.0001))['passes'], sizing.mismatch_summary(samples(s17=0.0))['passes'])}
    } -result {False True}

    ::test sizing-mismatch-missing {a sample set that lacks one seed fails} -body {
        list [catch {script {
values = samples()
del values[17]
sizing.mismatch_summary(values)
        }} message] $message
    } -match glob -result {1 {*lack seeds \[17\]*}}

    ::test sizing-mismatch-garbled {a sample set that holds a value that is not a number fails} -body {
        list [catch {script {sizing.mismatch_summary(samples(s5=float('nan')))}} first] $first \
            [catch {script {sizing.mismatch_summary(samples(s5='-0.02O'))}} second] $second
    } -match glob -result {1 {*seed 5 is not a number*} 1 {*seed 5 is not a number*}}

    ::test sizing-mismatch-spread {the mean and the sample deviation of the samples} -body {
        script {
values = {seed: (-0.010 if seed % 2 else -0.030) for seed in sizing.SEEDS}
summary = sizing.mismatch_summary(values)
print(round(summary['mean'], 6), round(summary['deviation'], 6))
        }
    } -result {-0.02 0.010171}

    # choice
    ::test sizing-choice {the highest divider limit at ss_cold wins, ties go to FO4 and then to the smaller bypass} -body {
        script {
chosen, qualified = sizing.choose(candidates(), landed())
print(chosen['name'], sorted(candidate['name'] for candidate in qualified))
        }
    } -result {best ['best', 'landed', 'tied_bigger_bypass', 'tied_slower']}

    ::test sizing-choice-order {the chosen point is the same read forward, reversed and in a fixed shuffle} -body {
        script {
forward = candidates()
shuffled = candidates()
random.Random(20).shuffle(shuffled)
assert [entry['name'] for entry in shuffled] != [entry['name'] for entry in forward]
print(*[sizing.choose(order, landed())[0]['name'] for order in (forward, forward[::-1], shuffled)])
        }
    } -result {best best best}

    ::test sizing-choice-none {with no qualified candidate the study names none} -body {
        script {
refused = [dict(entry, passed=False) for entry in candidates()]
print(sizing.choose(refused, landed()))
        }
    } -result {(None, [])}

    ::test sizing-choice-landed-missing {the choice fails without the landed point to compare with} -body {
        list [catch {script {sizing.choose([entry for entry in candidates() if entry['name'] != 'landed'], landed())}} message] $message
    } -match glob -result {1 {*landed point is not among the candidates*}}

    ::test sizing-choice-twice {a candidate listed twice fails} -body {
        list [catch {script {sizing.choose(candidates() + candidates()[:1], landed())}} message] $message
    } -match glob -result {1 {*a candidate appears twice*}}

    # netlists
    ::test sizing-landed-cells {the templates at the landed point are the cells' own netlists} -body {
        script {
root = Path(sys.argv[1]).parent.parent
cells = {name: (root / 'cells' / f'{name}.cdl').read_text() for name in ('cmlbuf_x1', 'cmllat_x1')}
sizes = sizing.landed_sizes(cells['cmlbuf_x1'], cells['cmllat_x1'])
sizing.check_landed(cells, sizes, (root / 'benches' / 'sizing' / 'cells.cdl').read_text(),
                    (root / 'cells' / 'cmlbias.cdl').read_text())
point = sizing.Point(30.0, Fraction(1, 10), 1.0, 1.0, 2)
print(sizing.landed_point(sizes) == point, point in sizing.grid())
        }
    } -result {True True}

    ::test sizing-replica {the replica follows the pair width and the reference resistor its scale} -body {
        script {
root = Path(sys.argv[1]).parent.parent
cells = {name: (root / 'cells' / f'{name}.cdl').read_text() for name in ('cmlbuf_x1', 'cmllat_x1')}
sizes = sizing.landed_sizes(cells['cmlbuf_x1'], cells['cmllat_x1'])
text = sizing.bias_netlist((root / 'cells' / 'cmlbias.cdl').read_text(), sizes, landed()._replace(pair=40.0, reference=1.05))
print(*[' '.join(word for word in line.split() if word[:2] in ('w=', 'l=', 'ng')) for line in text.splitlines()
         if line.split()[:1] in (['XM1'], ['XR3'], ['XR4'])], sep=' | ')
        }
    } -result {w=10u l=0.13u ng=2 | w=1u l=22.491u | w=1u l=22.491u}

    ::test sizing-bypass {the bypass puts C_b from each drain node to its output and 5% of it to VSS, and nothing at 0 fF} -body {
        script {
print(sizing.bypass_lines((('dy', 'Y'), ('dy_n', 'Y_N')), 400).split('\n')[2:6], repr(sizing.bypass_lines((('dy', 'Y'),), 0)))
        }
    } -result {['CB1 dy Y 400f', 'CD1 dy VSS 20f', 'CB2 dy_n Y_N 400f', 'CD2 dy_n VSS 20f'] ''}

    ::test sizing-mismatch-deck {a mismatch sample takes the kit's mismatch libraries and its own seed} -body {
        script {
root = Path(sys.argv[1]).parent.parent
values = sizing.corner_values('models', sizing.MISMATCH, 'cells.cdl', 'bias.cdl', 7)
text = sizing.fill((root / 'benches' / 'sizing' / 'static.sp').read_text(), values)
print(*[line for line in text.splitlines() if line.startswith(('.lib', '.option seed', '.temp'))], sep=' | ')
        }
    } -result {.lib models/cornerMOSlv.lib mos_ss_mismatch | .lib models/cornerRES.lib res_wcs_mismatch | .temp -40 | .option seed=7}

    ::test sizing-bench-deck {a signoff bench keeps its title line first and gets the corner before its body} -body {
        script {
values = sizing.corner_values('models', sizing.CORNERS['ss_cold'], 'cells.cdl', 'bias.cdl')
lines = sizing.bench_deck('hardened_cmllat_x1\n\n* supply and bias\nVDD vdd 0 {vdd}\n', values).splitlines()
print(lines[0], lines.index('.param vdd=1.08') < lines.index('VDD vdd 0 {vdd}'), lines.count('.include cells.cdl'))
        }
    } -result {hardened_cmllat_x1 True 1}

    ::test sizing-blob {a bench is named by its git object name} -body {
        python {sizing.blob('hello\n')}
    } -result ce013625030b

    ::test sizing-driver-garbled {the driver stops on a garbled ngspice line and writes no document} -setup {
        variable scratch
        set fake [file join $scratch ngspice]
        set fd [open $fake w]
        puts $fd "#!/bin/sh\necho 'sizing 1 vgs_off_buf -4.2e-02'\necho 'sizing 1 swing_buf 0.7O1'"
        close $fd
        file attributes $fake -permissions 0755
        set output [file join $scratch sizing.md]
        file delete $output
        set path $::env(PATH)
        set ::env(PATH) "$scratch:$path"
    } -body {
        variable driver
        set status [catch {exec python3 [file join $driver sizing.py] --jobs 1 \
            --work [file join $scratch work] --output $output} message]
        list $status [file exists $output] $message
    } -cleanup {
        set ::env(PATH) $path
    } -match glob -result {1 0 {*garbled result on line 2*}}
}
