* written by python3 -m benches.decks; edit the generator, not this file
* time points while the latches regenerate
vlatchpoints latchpoints 0 pwl(0 0
+ 45.413n 0u 45.462n 1u 45.513n 0u 45.562n 1u 45.613n 0u 45.663n 1u 45.713n 0u 45.763n 1u
+ 45.812n 0u 45.863n 1u 45.913n 0u 45.963n 1u 46.013n 0u 46.063n 1u 46.113n 0u 46.163n 1u
+ 46.213n 0u 46.263n 1u 46.313n 0u 46.363n 1u 46.413n 0u 46.463n 1u 46.513n 0u 46.563n 1u
+ 46.613n 0u 46.663n 1u 46.713n 0u 46.763n 1u 46.812n 0u 46.863n 1u 46.913n 0u 46.962n 1u
+ 47.013n 0u 47.062n 1u 47.113n 0u 47.163n 1u 47.213n 0u 47.263n 1u 47.312n 0u 47.363n 1u
+ 47.413n 0u 47.463n 1u 47.513n 0u 47.563n 1u 47.613n 0u 47.663n 1u 47.713n 0u 47.763n 1u
+ 47.813n 0u 47.863n 1u 47.913n 0u 47.963n 1u 48.013n 0u 48.063n 1u 48.113n 0u 48.163n 1u
+ 48.213n 0u 48.263n 1u 48.312n 0u 95.412n 1u 95.463n 0u 95.512n 1u 95.562n 0u 95.612n 1u
+ 95.662n 0u 95.712n 1u 95.762n 0u 95.812n 1u 95.862n 0u 95.912n 1u 95.962n 0u 96.013n 1u
+ 96.062n 0u 96.112n 1u 96.162n 0u 96.212n 1u 96.262n 0u 96.312n 1u 96.362n 0u 96.412n 1u
+ 96.462n 0u 96.513n 1u 96.562n 0u 96.612n 1u 96.662n 0u 96.713n 1u 96.762n 0u 96.812n 1u
+ 96.862n 0u 96.912n 1u 96.962n 0u 97.013n 1u 97.062n 0u 97.112n 1u 97.162n 0u 97.212n 1u
+ 97.263n 0u 97.312n 1u 97.362n 0u 97.412n 1u 97.462n 0u 97.512n 1u 97.562n 0u 97.612n 1u
+ 97.662n 0u 97.712n 1u 97.763n 0u 97.812n 1u 97.862n 0u 97.912n 1u 97.963n 0u 98.012n 1u
+ 98.062n 0u 98.112n 1u 98.162n 0u 98.212n 1u 98.263n 0u 98.312n 1u 145.412n 0u 145.463n 1u
+ 145.512n 0u 145.562n 1u 145.612n 0u 145.662n 1u 145.712n 0u 145.762n 1u 145.812n 0u 145.863n 1u
+ 145.912n 0u 145.962n 1u 146.012n 0u 146.062n 1u 146.112n 0u 146.162n 1u 146.213n 0u 146.263n 1u
+ 146.312n 0u 146.362n 1u 146.412n 0u 146.463n 1u 146.512n 0u 146.562n 1u 146.613n 0u 146.662n 1u
+ 146.712n 0u 146.762n 1u 146.812n 0u 146.862n 1u 146.912n 0u 146.963n 1u 147.012n 0u 147.062n 1u
+ 147.112n 0u 147.162n 1u 147.213n 0u 147.262n 1u 147.312n 0u 147.362n 1u 147.412n 0u 147.462n 1u
+ 147.512n 0u 147.562n 1u 147.613n 0u 147.662n 1u 147.712n 0u 147.762n 1u 147.812n 0u 147.862n 1u
+ 147.912n 0u 147.963n 1u 148.012n 0u 148.062n 1u 148.112n 0u 148.162n 1u 148.212n 0u 148.262n 1u
+ 148.312n 0u 195.412n 1u 195.463n 0u 195.512n 1u 195.562n 0u 195.612n 1u 195.662n 0u 195.712n 1u
+ 195.762n 0u 195.812n 1u 195.863n 0u 195.912n 1u 195.962n 0u 196.012n 1u 196.062n 0u 196.112n 1u
+ 196.162n 0u 196.213n 1u 196.262n 0u 196.312n 1u 196.362n 0u 196.412n 1u 196.462n 0u 196.512n 1u
+ 196.562n 0u 196.613n 1u 196.662n 0u 196.712n 1u 196.762n 0u 196.812n 1u 196.862n 0u 196.912n 1u
+ 196.963n 0u 197.012n 1u 197.062n 0u 197.112n 1u 197.162n 0u 197.213n 1u 197.262n 0u 197.312n 1u
+ 197.362n 0u 197.412n 1u 197.462n 0u 197.512n 1u 197.562n 0u 197.612n 1u 197.662n 0u 197.712n 1u
+ 197.762n 0u 197.812n 1u 197.862n 0u 197.912n 1u 197.963n 0u 198.012n 1u 198.062n 0u 198.112n 1u
+ 198.162n 0u 198.212n 1u 198.262n 0u 198.312n 1u 245.412n 0u 245.463n 1u 245.512n 0u 245.562n 1u
+ 245.613n 0u 245.662n 1u 245.713n 0u 245.763n 1u 245.812n 0u 245.862n 1u 245.912n 0u 245.962n 1u
+ 246.012n 0u 246.062n 1u 246.112n 0u 246.162n 1u 246.213n 0u 246.262n 1u 246.312n 0u 246.363n 1u
+ 246.413n 0u 246.463n 1u 246.512n 0u 246.562n 1u 246.612n 0u 246.662n 1u 246.712n 0u 246.762n 1u
+ 246.812n 0u 246.862n 1u 246.912n 0u 246.963n 1u 247.012n 0u 247.062n 1u 247.113n 0u 247.163n 1u
+ 247.212n 0u 247.262n 1u 247.312n 0u 247.362n 1u 247.412n 0u 247.462n 1u 247.512n 0u 247.562n 1u
+ 247.612n 0u 247.662n 1u 247.713n 0u 247.763n 1u 247.812n 0u 247.863n 1u 247.912n 0u 247.962n 1u
+ 248.012n 0u 248.062n 1u 248.112n 0u 248.162n 1u 248.212n 0u 248.262n 1u 248.312n 0u 295.412n 1u
+ 295.462n 0u 295.512n 1u 295.562n 0u 295.613n 1u 295.663n 0u 295.713n 1u 295.762n 0u 295.812n 1u
+ 295.862n 0u 295.912n 1u 295.962n 0u 296.012n 1u 296.062n 0u 296.113n 1u 296.162n 0u 296.212n 1u
+ 296.262n 0u 296.312n 1u 296.363n 0u 296.413n 1u 296.463n 0u 296.512n 1u 296.562n 0u 296.612n 1u
+ 296.662n 0u 296.712n 1u 296.762n 0u 296.812n 1u 296.863n 0u 296.912n 1u 296.962n 0u 297.012n 1u
+ 297.062n 0u 297.113n 1u 297.163n 0u 297.212n 1u 297.262n 0u 297.312n 1u 297.362n 0u 297.412n 1u
+ 297.462n 0u 297.512n 1u 297.562n 0u 297.613n 1u 297.663n 0u 297.712n 1u 297.762n 0u 297.812n 1u
+ 297.863n 0u 297.912n 1u 297.962n 0u 298.012n 1u 298.062n 0u 298.112n 1u 298.162n 0u 298.212n 1u
+ 298.262n 0u 298.312n 1u 345.412n 0u 345.462n 1u 345.512n 0u 345.562n 1u 345.613n 0u 345.663n 1u
+ 345.713n 0u 345.762n 1u 345.812n 0u 345.862n 1u 345.912n 0u 345.962n 1u 346.012n 0u 346.062n 1u
+ 346.113n 0u 346.162n 1u 346.212n 0u 346.262n 1u 346.312n 0u 346.363n 1u 346.413n 0u 346.463n 1u
+ 346.512n 0u 346.562n 1u 346.612n 0u 346.662n 1u 346.712n 0u 346.762n 1u 346.812n 0u 346.863n 1u
+ 346.912n 0u 346.962n 1u 347.012n 0u 347.062n 1u 347.113n 0u 347.163n 1u 347.212n 0u 347.262n 1u
+ 347.312n 0u 347.362n 1u 347.412n 0u 347.462n 1u 347.512n 0u 347.562n 1u 347.613n 0u 347.662n 1u
+ 347.712n 0u 347.762n 1u 347.812n 0u 347.863n 1u 347.912n 0u 347.962n 1u 348.012n 0u 348.062n 1u
+ 348.112n 0u 348.162n 1u 348.212n 0u 348.262n 1u 348.312n 0u 395.412n 1u 395.462n 0u 395.512n 1u
+ 395.562n 0u 395.613n 1u 395.663n 0u 395.712n 1u 395.762n 0u 395.812n 1u 395.862n 0u 395.912n 1u
+ 395.962n 0u 396.012n 1u 396.062n 0u 396.112n 1u 396.162n 0u 396.212n 1u 396.262n 0u 396.312n 1u
+ 396.363n 0u 396.413n 1u 396.463n 0u 396.512n 1u 396.562n 0u 396.612n 1u 396.662n 0u 396.712n 1u
+ 396.762n 0u 396.812n 1u 396.863n 0u 396.912n 1u 396.962n 0u 397.012n 1u 397.062n 0u 397.113n 1u
+ 397.163n 0u 397.212n 1u 397.262n 0u 397.312n 1u 397.362n 0u 397.412n 1u 397.462n 0u 397.512n 1u
+ 397.562n 0u 397.613n 1u 397.662n 0u 397.712n 1u 397.762n 0u 397.812n 1u 397.863n 0u 397.912n 1u
+ 397.962n 0u 398.012n 1u 398.062n 0u 398.112n 1u 398.162n 0u 398.212n 1u 398.262n 0u 398.312n 1u
+ 445.412n 0u 445.462n 1u 445.512n 0u 445.562n 1u 445.613n 0u 445.663n 1u 445.712n 0u 445.762n 1u
+ 445.812n 0u 445.862n 1u 445.912n 0u 445.962n 1u 446.012n 0u 446.062n 1u 446.112n 0u 446.162n 1u
+ 446.212n 0u 446.262n 1u 446.312n 0u 446.363n 1u 446.413n 0u 446.462n 1u 446.512n 0u 446.562n 1u
+ 446.612n 0u 446.662n 1u 446.712n 0u 446.762n 1u 446.812n 0u 446.862n 1u 446.912n 0u 446.962n 1u
+ 447.012n 0u 447.062n 1u 447.113n 0u 447.163n 1u 447.212n 0u 447.262n 1u 447.312n 0u 447.362n 1u
+ 447.412n 0u 447.462n 1u 447.512n 0u 447.562n 1u 447.613n 0u 447.662n 1u 447.712n 0u 447.762n 1u
+ 447.812n 0u 447.863n 1u 447.912n 0u 447.962n 1u 448.012n 0u 448.062n 1u 448.112n 0u 448.162n 1u
+ 448.212n 0u 448.262n 1u 448.312n 0u 495.412n 1u 495.462n 0u 495.512n 1u 495.562n 0u 495.613n 1u
+ 495.663n 0u 495.712n 1u 495.762n 0u 495.812n 1u 495.863n 0u 495.913n 1u 495.963n 0u 496.013n 1u
+ 496.062n 0u 496.113n 1u 496.162n 0u 496.212n 1u 496.262n 0u 496.312n 1u 496.362n 0u 496.412n 1u
+ 496.462n 0u 496.512n 1u 496.562n 0u 496.612n 1u 496.662n 0u 496.712n 1u 496.762n 0u 496.812n 1u
+ 496.862n 0u 496.912n 1u 496.962n 0u 497.012n 1u 497.062n 0u 497.113n 1u 497.163n 0u 497.213n 1u
+ 497.262n 0u 497.312n 1u 497.363n 0u 497.413n 1u 497.463n 0u 497.513n 1u 497.562n 0u 497.612n 1u
+ 497.662n 0u 497.712n 1u 497.762n 0u 497.812n 1u 497.862n 0u 497.912n 1u 497.962n 0u 498.012n 1u
+ 498.062n 0u 498.112n 1u 498.162n 0u 498.212n 1u 498.262n 0u 498.312n 1u 545.412n 0u 545.462n 1u
+ 545.512n 0u 545.562n 1u 545.612n 0u 545.662n 1u 545.712n 0u 545.762n 1u 545.812n 0u 545.862n 1u
+ 545.912n 0u 545.962n 1u 546.012n 0u 546.062n 1u 546.112n 0u 546.162n 1u 546.212n 0u 546.262n 1u
+ 546.312n 0u 546.362n 1u 546.412n 0u 546.462n 1u 546.512n 0u 546.562n 1u 546.612n 0u 546.662n 1u
+ 546.712n 0u 546.762n 1u 546.812n 0u 546.862n 1u 546.912n 0u 546.962n 1u 547.012n 0u 547.062n 1u
+ 547.112n 0u 547.162n 1u 547.212n 0u 547.262n 1u 547.312n 0u 547.362n 1u 547.413n 0u 547.462n 1u
+ 547.512n 0u 547.562n 1u 547.612n 0u 547.662n 1u 547.712n 0u 547.762n 1u 547.812n 0u 547.862n 1u
+ 547.912n 0u 547.962n 1u 548.012n 0u 548.062n 1u 548.112n 0u 548.162n 1u 548.212n 0u 548.262n 1u
+ 548.312n 0u 595.413n 1u 595.462n 0u 595.512n 1u 595.562n 0u 595.612n 1u 595.663n 0u 595.712n 1u
+ 595.763n 0u 595.812n 1u 595.862n 0u 595.913n 1u 595.962n 0u 596.013n 1u 596.062n 0u 596.113n 1u
+ 596.162n 0u 596.212n 1u 596.262n 0u 596.312n 1u 596.362n 0u 596.412n 1u 596.462n 0u 596.512n 1u
+ 596.562n 0u 596.612n 1u 596.662n 0u 596.712n 1u 596.762n 0u 596.812n 1u 596.862n 0u 596.913n 1u
+ 596.962n 0u 597.012n 1u 597.062n 0u 597.112n 1u 597.163n 0u 597.212n 1u 597.263n 0u 597.312n 1u
+ 597.363n 0u 597.413n 1u 597.462n 0u 597.513n 1u 597.562n 0u 597.612n 1u 597.662n 0u 597.712n 1u
+ 597.762n 0u 597.812n 1u 597.862n 0u 597.912n 1u 597.962n 0u 598.012n 1u 598.062n 0u 598.112n 1u
+ 598.163n 0u 598.212n 1u 598.262n 0u 598.312n 1u 645.412n 0u 645.462n 1u 645.512n 0u 645.562n 1u
+ 645.612n 0u 645.662n 1u 645.712n 0u 645.762n 1u 645.812n 0u 645.862n 1u 645.912n 0u 645.962n 1u
+ 646.012n 0u 646.062n 1u 646.112n 0u 646.162n 1u 646.212n 0u 646.262n 1u 646.312n 0u 646.362n 1u
+ 646.412n 0u 646.462n 1u 646.512n 0u 646.562n 1u 646.612n 0u 646.662n 1u 646.712n 0u 646.762n 1u
+ 646.812n 0u 646.862n 1u 646.912n 0u 646.962n 1u 647.012n 0u 647.062n 1u 647.112n 0u 647.162n 1u
+ 647.212n 0u 647.262n 1u 647.312n 0u 647.362n 1u 647.412n 0u 647.462n 1u 647.512n 0u 647.562n 1u
+ 647.612n 0u 647.662n 1u 647.712n 0u 647.762n 1u 647.812n 0u 647.862n 1u 647.912n 0u 647.962n 1u
+ 648.012n 0u 648.062n 1u 648.112n 0u 648.162n 1u 648.212n 0u 648.262n 1u 648.312n 0u 695.413n 1u
+ 695.462n 0u 695.512n 1u 695.562n 0u 695.612n 1u 695.663n 0u 695.712n 1u 695.763n 0u 695.812n 1u
+ 695.862n 0u 695.913n 1u 695.962n 0u 696.013n 1u 696.062n 0u 696.113n 1u 696.162n 0u 696.212n 1u
+ 696.262n 0u 696.312n 1u 696.362n 0u 696.412n 1u 696.462n 0u 696.512n 1u 696.562n 0u 696.612n 1u
+ 696.662n 0u 696.712n 1u 696.762n 0u 696.812n 1u 696.862n 0u 696.913n 1u 696.962n 0u 697.012n 1u
+ 697.062n 0u 697.112n 1u 697.163n 0u 697.212n 1u 697.263n 0u 697.312n 1u 697.362n 0u 697.413n 1u
+ 697.462n 0u 697.513n 1u 697.562n 0u 697.612n 1u 697.662n 0u 697.712n 1u 697.762n 0u 697.812n 1u
+ 697.862n 0u 697.912n 1u 697.962n 0u 698.012n 1u 698.062n 0u 698.112n 1u 698.162n 0u 698.212n 1u
+ 698.262n 0u 698.312n 1u 745.412n 0u 745.462n 1u 745.512n 0u 745.562n 1u 745.612n 0u 745.662n 1u
+ 745.712n 0u 745.762n 1u 745.812n 0u 745.862n 1u 745.912n 0u 745.962n 1u 746.012n 0u 746.062n 1u
+ 746.112n 0u 746.162n 1u 746.212n 0u 746.262n 1u 746.312n 0u 746.362n 1u 746.412n 0u 746.462n 1u
+ 746.512n 0u 746.562n 1u 746.612n 0u 746.662n 1u 746.712n 0u 746.762n 1u 746.812n 0u 746.862n 1u
+ 746.912n 0u 746.962n 1u 747.012n 0u 747.062n 1u 747.112n 0u 747.162n 1u 747.212n 0u 747.262n 1u
+ 747.312n 0u 747.362n 1u 747.412n 0u 747.462n 1u 747.512n 0u 747.562n 1u 747.612n 0u 747.662n 1u
+ 747.712n 0u 747.762n 1u 747.812n 0u 747.862n 1u 747.912n 0u 747.962n 1u 748.012n 0u 748.062n 1u
+ 748.112n 0u 748.162n 1u 748.212n 0u 748.262n 1u 748.312n 0u 795.412n 1u 795.462n 0u 795.512n 1u
+ 795.562n 0u 795.612n 1u 795.663n 0u 795.712n 1u 795.763n 0u 795.812n 1u 795.862n 0u 795.913n 1u
+ 795.962n 0u 796.013n 1u 796.062n 0u 796.113n 1u 796.162n 0u 796.212n 1u 796.262n 0u 796.312n 1u
+ 796.362n 0u 796.412n 1u 796.462n 0u 796.512n 1u 796.562n 0u 796.612n 1u 796.662n 0u 796.712n 1u
+ 796.762n 0u 796.812n 1u 796.862n 0u 796.913n 1u 796.962n 0u 797.012n 1u 797.062n 0u 797.112n 1u
+ 797.163n 0u 797.212n 1u 797.263n 0u 797.312n 1u 797.362n 0u 797.413n 1u 797.462n 0u 797.513n 1u
+ 797.562n 0u 797.612n 1u 797.662n 0u 797.712n 1u 797.762n 0u 797.812n 1u 797.862n 0u 797.912n 1u
+ 797.962n 0u 798.012n 1u 798.062n 0u 798.112n 1u 798.162n 0u 798.212n 1u 798.262n 0u 798.312n 1u
+ 845.412n 0u 845.462n 1u 845.512n 0u 845.562n 1u 845.612n 0u 845.662n 1u 845.712n 0u 845.762n 1u
+ 845.812n 0u 845.862n 1u 845.912n 0u 845.962n 1u 846.012n 0u 846.062n 1u 846.112n 0u 846.162n 1u
+ 846.212n 0u 846.262n 1u 846.312n 0u 846.362n 1u 846.412n 0u 846.462n 1u 846.512n 0u 846.562n 1u
+ 846.612n 0u 846.662n 1u 846.712n 0u 846.762n 1u 846.812n 0u 846.862n 1u 846.912n 0u 846.962n 1u
+ 847.012n 0u 847.062n 1u 847.112n 0u 847.162n 1u 847.212n 0u 847.262n 1u 847.312n 0u 847.362n 1u
+ 847.412n 0u 847.462n 1u 847.512n 0u 847.562n 1u 847.612n 0u 847.662n 1u 847.712n 0u 847.762n 1u
+ 847.812n 0u 847.862n 1u 847.912n 0u 847.962n 1u 848.012n 0u 848.062n 1u 848.112n 0u 848.162n 1u
+ 848.212n 0u 848.262n 1u 848.312n 0u 895.412n 1u 895.462n 0u 895.512n 1u 895.562n 0u 895.612n 1u
+ 895.663n 0u 895.712n 1u 895.762n 0u 895.812n 1u 895.862n 0u 895.913n 1u 895.962n 0u 896.013n 1u
+ 896.062n 0u 896.112n 1u 896.162n 0u 896.212n 1u 896.262n 0u 896.312n 1u 896.362n 0u 896.412n 1u
+ 896.462n 0u 896.512n 1u 896.562n 0u 896.612n 1u 896.662n 0u 896.712n 1u 896.762n 0u 896.812n 1u
+ 896.862n 0u 896.912n 1u 896.962n 0u 897.012n 1u 897.062n 0u 897.112n 1u 897.163n 0u 897.212n 1u
+ 897.263n 0u 897.312n 1u 897.362n 0u 897.413n 1u 897.462n 0u 897.513n 1u 897.562n 0u 897.612n 1u
+ 897.662n 0u 897.712n 1u 897.762n 0u 897.812n 1u 897.862n 0u 897.912n 1u 897.962n 0u 898.012n 1u
+ 898.062n 0u 898.112n 1u 898.162n 0u 898.212n 1u 898.262n 0u 898.312n 1u 945.412n 0u 945.462n 1u
+ 945.512n 0u 945.562n 1u 945.612n 0u 945.662n 1u 945.712n 0u 945.762n 1u 945.812n 0u 945.862n 1u
+ 945.912n 0u 945.962n 1u 946.012n 0u 946.062n 1u 946.112n 0u 946.162n 1u 946.212n 0u 946.262n 1u
+ 946.312n 0u 946.362n 1u 946.412n 0u 946.462n 1u 946.512n 0u 946.562n 1u 946.612n 0u 946.662n 1u
+ 946.712n 0u 946.762n 1u 946.812n 0u 946.862n 1u 946.912n 0u 946.962n 1u 947.012n 0u 947.062n 1u
+ 947.112n 0u 947.162n 1u 947.212n 0u 947.262n 1u 947.312n 0u 947.362n 1u 947.412n 0u 947.462n 1u
+ 947.512n 0u 947.562n 1u 947.612n 0u 947.662n 1u 947.712n 0u 947.762n 1u 947.812n 0u 947.862n 1u
+ 947.912n 0u 947.962n 1u 948.012n 0u 948.062n 1u 948.112n 0u 948.162n 1u 948.212n 0u 948.262n 1u
+ 948.312n 0u 995.412n 1u 995.462n 0u 995.512n 1u 995.562n 0u 995.612n 1u 995.662n 0u 995.712n 1u
+ 995.762n 0u 995.812n 1u 995.862n 0u 995.912n 1u 995.962n 0u 996.012n 1u 996.062n 0u 996.112n 1u
+ 996.162n 0u 996.212n 1u 996.262n 0u 996.312n 1u 996.362n 0u 996.412n 1u 996.462n 0u 996.512n 1u
+ 996.562n 0u 996.612n 1u 996.662n 0u 996.712n 1u 996.762n 0u 996.812n 1u 996.862n 0u 996.912n 1u
+ 996.962n 0u 997.012n 1u 997.062n 0u 997.112n 1u 997.162n 0u 997.212n 1u 997.262n 0u 997.312n 1u
+ 997.362n 0u 997.412n 1u 997.462n 0u 997.512n 1u 997.562n 0u 997.612n 1u 997.662n 0u 997.712n 1u
+ 997.762n 0u 997.812n 1u 997.862n 0u 997.912n 1u 997.962n 0u 998.012n 1u 998.062n 0u 998.112n 1u
+ 998.162n 0u 998.212n 1u 998.262n 0u 998.312n 1u
+ )
rlatchpoints latchpoints 0 1meg
