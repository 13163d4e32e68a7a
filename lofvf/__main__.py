import sys

from lofvf.cli import main

sys.exit(main())
