from mostrain.cli import main

raise SystemExit(main())
