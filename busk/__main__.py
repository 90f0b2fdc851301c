"""busk entry point."""

from busk.cli import main

raise SystemExit(main())
