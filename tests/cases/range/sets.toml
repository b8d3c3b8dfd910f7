# Parameter sets at the corners of the documented ranges, written for the range test and
# scripts/range_check.py: each must build, or be refused alike by params and cell.

[[set]]
label = "default"
type = "buf"

[[set]]
label = "lowest current, smallest swing"
type = "buf"
itail = "20u"
swing = 0.2

[[set]]
label = "lowest current, default swing"
type = "buf"
itail = "20u"

[[set]]
label = "lowest current, largest swing"
type = "buf"
itail = "20u"
swing = 0.5

[[set]]
label = "smallest swing"
type = "buf"
swing = 0.2

[[set]]
label = "largest swing"
type = "buf"
swing = 0.5

[[set]]
label = "switch off"
type = "buf"
switch = "off"

[[set]]
label = "highest current a tree switch held before fingers"
type = "buf"
itail = "163u"

[[set]]
label = "just past it"
type = "buf"
itail = "164u"

[[set]]
label = "600 uA with the switch"
type = "buf"
itail = "600u"

[[set]]
label = "largest current for nx 1, rppd"
type = "buf"
itail = "1200u"

[[set]]
label = "largest current for nx 1, rsil"
type = "buf"
itail = "1200u"
load = "rsil"

[[set]]
label = "1 mA rsil, switch off"
type = "buf"
itail = "1m"
load = "rsil"
switch = "off"

[[set]]
label = "rsil at 100 uA"
type = "buf"
load = "rsil"

[[set]]
label = "nx 2"
type = "buf"
nx = 2

[[set]]
label = "nx 2 at the rails' current, rsil, largest swing"
type = "buf"
nx = 2
itail = "1344u"
load = "rsil"
swing = 0.5

[[set]]
label = "nx 10"
type = "buf"
nx = 10

[[set]]
label = "nx 10, lowest current, smallest swing, switch off"
type = "buf"
nx = 10
itail = "20u"
swing = 0.2
switch = "off"

[[set]]
label = "nx 10 at the rails' current, rsil"
type = "buf"
nx = 10
itail = "1344u"
load = "rsil"

[[set]]
label = "bias"
type = "bias"

[[set]]
label = "bias with an rsil reference"
type = "bias"
load = "rsil"

[[set]]
label = "widest filler"
type = "fill"
sites = 64
