import sys

from .bench import main
from .netlist import NetlistError
from .spice import SimulationError

try:
    sys.exit(main())
except (SimulationError, NetlistError, ValueError) as error:
    print(f"model: {error}", file=sys.stderr)
    sys.exit(1)
