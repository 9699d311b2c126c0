import sys

from ldomeas.cli import main

sys.exit(main())
