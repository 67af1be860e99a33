import sys

from lane.bench import main
from tramline.spice import SimulationError

if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, KeyError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        sys.exit(1)
