import sys

from sokbern.cli import main

sys.exit(main())
