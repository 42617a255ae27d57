use std::fs;
use std::path::Path;
use std::process::Command;
use std::sync::Mutex;
use std::time::Instant;

use anyhow::{bail, ensure, Context, Result};
use gds21::{GdsElement, GdsLibrary, GdsPoint};

use raisize::blocks::divider::DividerPair;
use raisize::write::{gds, microns};

const CASES: &str = "tests/cases/layout";
const BUILT: &str = "build/schmitt";
const MUTANTS: &str = "build/mutants";
const CONFIG: &str = "signoff/mutants/mocd3.toml";

// One signoff run at a time, so that each run's wall time is its own.
static SIGNOFF: Mutex<()> = Mutex::new(());

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Action {
    Remove,
    Move { dx: i32, dy: i32 },
}

/// One change to one rectangle, in database units of 1 nm.
#[derive(Clone, Debug, PartialEq, Eq)]
struct Change {
    line: usize,
    layer: i16,
    datatype: i16,
    lower: (i32, i32),
    upper: (i32, i32),
    action: Action,
}

#[derive(Clone, Debug, PartialEq, Eq)]
struct Case {
    cell: String,
    changes: Vec<Change>,
}

/// Reads a case: a `cell NAME` line, then one change a line, as
/// `layer L/D box X0 Y0 X1 Y1 remove` or `layer L/D box X0 Y0 X1 Y1 move DX DY`, in um.
fn read_case(text: &str) -> Result<Case> {
    let mut cell: Option<String> = None;
    let mut changes = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let words: Vec<&str> = raw.split_whitespace().collect();
        match words.as_slice() {
            [] => {}
            [first, ..] if first.starts_with('#') => {}
            ["cell", name] => {
                ensure!(cell.is_none(), "line {line}: a second cell line");
                cell = Some(name.to_string());
            }
            ["cell", ..] => bail!("line {line}: `cell` takes one name: {raw:?}"),
            ["layer", ..] => {
                ensure!(cell.is_some(), "line {line}: a change before the cell line");
                changes.push(read_change(line, &words).with_context(|| format!("line {line}: {raw:?}"))?);
            }
            _ => bail!("line {line}: neither a cell line nor a change: {raw:?}"),
        }
    }
    let cell = cell.context("no cell line")?;
    ensure!(!changes.is_empty(), "{cell}: no change");
    Ok(Case { cell, changes })
}

fn read_change(line: usize, words: &[&str]) -> Result<Change> {
    ensure!(
        words.len() >= 8 && words[2] == "box",
        "a change reads `layer L/D box X0 Y0 X1 Y1` and then `remove` or `move DX DY`"
    );
    let (layer, datatype) = words[1]
        .split_once('/')
        .and_then(|(l, d)| Some((l.parse::<i16>().ok()?, d.parse::<i16>().ok()?)))
        .with_context(|| format!("layer {:?} is not NUMBER/DATATYPE", words[1]))?;
    let corners = words[3..7].iter().map(|w| micrometres(w)).collect::<Result<Vec<_>>>()?;
    let (lower, upper) = ((corners[0], corners[1]), (corners[2], corners[3]));
    ensure!(
        lower.0 < upper.0 && lower.1 < upper.1,
        "the box must give its lower left corner first, then its upper right"
    );
    let action = match &words[7..] {
        ["remove"] => Action::Remove,
        ["move", dx, dy] => Action::Move {
            dx: micrometres(dx)?,
            dy: micrometres(dy)?,
        },
        other => bail!("the change must be `remove` or `move DX DY`, not {:?}", other.join(" ")),
    };
    Ok(Change {
        line,
        layer,
        datatype,
        lower,
        upper,
        action,
    })
}

/// A length in um with at most three decimals, as whole nm. Parsed as text, so that no
/// value is rounded onto a neighbouring grid point.
fn micrometres(text: &str) -> Result<i32> {
    let (negative, digits) = match text.strip_prefix('-') {
        Some(rest) => (true, rest),
        None => (false, text),
    };
    let (whole, fraction) = digits.split_once('.').unwrap_or((digits, ""));
    let plain = |s: &str| s.bytes().all(|b| b.is_ascii_digit());
    ensure!(
        !whole.is_empty() && plain(whole) && plain(fraction) && (digits.contains('.') != fraction.is_empty()),
        "{text:?} is not a length in um"
    );
    ensure!(fraction.len() <= 3, "{text:?} is finer than the 1 nm database unit");
    let scaled = format!("{whole}{fraction:0<3}");
    let nm: i32 = scaled
        .parse()
        .with_context(|| format!("{text:?} is beyond the GDS range"))?;
    Ok(if negative { -nm } else { nm })
}

/// True where `xy` is the closed outline of the rectangle from `lower` to `upper`, in any
/// order of its corners.
fn is_rectangle(xy: &[GdsPoint], lower: (i32, i32), upper: (i32, i32)) -> bool {
    let open = match xy {
        [first, .., last] if first == last => &xy[..xy.len() - 1],
        _ => xy,
    };
    let corners = [
        (lower.0, lower.1),
        (upper.0, lower.1),
        (upper.0, upper.1),
        (lower.0, upper.1),
    ];
    open.len() == 4
        && corners.iter().all(|c| open.iter().any(|p| (p.x, p.y) == *c))
        && open.iter().all(|p| corners.contains(&(p.x, p.y)))
}

/// Applies every change of `case` to its cell in `library`. Each change must find exactly one
/// boundary, or the case no longer fits the layout.
fn apply(library: &mut GdsLibrary, case: &Case) -> Result<()> {
    let unit = library.units.db_unit();
    ensure!(
        (unit - 1e-9).abs() < 1e-15,
        "the library's database unit is {unit} m, and the cases are written for 1 nm"
    );
    let structure = library
        .structs
        .iter_mut()
        .find(|s| s.name == case.cell)
        .with_context(|| format!("no cell {} in the layout", case.cell))?;
    for change in &case.changes {
        let found: Vec<usize> = structure
            .elems
            .iter()
            .enumerate()
            .filter_map(|(index, element)| match element {
                GdsElement::GdsBoundary(b)
                    if b.layer == change.layer
                        && b.datatype == change.datatype
                        && is_rectangle(&b.xy, change.lower, change.upper) =>
                {
                    Some(index)
                }
                _ => None,
            })
            .collect();
        let shape = format!(
            "{}/{} box {} {} {} {}",
            change.layer,
            change.datatype,
            microns(change.lower.0.into()),
            microns(change.lower.1.into()),
            microns(change.upper.0.into()),
            microns(change.upper.1.into())
        );
        let index = match found.as_slice() {
            [index] => *index,
            [] => bail!(
                "{}: line {}: no {shape} in the layout, so the case no longer fits it",
                case.cell,
                change.line
            ),
            many => bail!("{}: line {}: {} shapes are {shape}", case.cell, change.line, many.len()),
        };
        match change.action {
            Action::Remove => {
                structure.elems.remove(index);
            }
            Action::Move { dx, dy } => {
                if let GdsElement::GdsBoundary(b) = &mut structure.elems[index] {
                    for point in &mut b.xy {
                        point.x = point.x.checked_add(dx).context("a move beyond the GDS range")?;
                        point.y = point.y.checked_add(dy).context("a move beyond the GDS range")?;
                    }
                }
            }
        }
    }
    Ok(())
}

/// The layout as `make layout` writes it, made in memory.
fn generated() -> GdsLibrary {
    let cell = DividerPair::new(3, 10e-6).unwrap().build().unwrap();
    gds::library(&cell).unwrap()
}

/// Status of each check that signoff printed, as in `PASS  drc  ...`.
fn status_of<'a>(printed: &'a str, check: &str) -> Option<&'a str> {
    printed.lines().find_map(|line| {
        let mut words = line.split_whitespace();
        let status = words.next()?;
        (words.next() == Some(check) && status.chars().all(|c| c.is_ascii_uppercase() || c == '/')).then_some(status)
    })
}

/// Writes the mutant of case `name` beside copies of the schematic and abstract, signs it off
/// for drc and lvs, and asserts that one of them fails.
fn caught(name: &str) {
    let path = Path::new(CASES).join(format!("{name}.txt"));
    let text = fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let case = read_case(&text).unwrap_or_else(|e| panic!("{}: {e:#}", path.display()));

    // MUTANT
    let built = Path::new(BUILT);
    let layout = built.join(format!("{}.gds", case.cell));
    let mut library =
        GdsLibrary::load(&layout).unwrap_or_else(|e| panic!("{}: {e} (make layout writes it)", layout.display()));
    apply(&mut library, &case).unwrap_or_else(|e| panic!("{}: {e:#}", path.display()));
    let folder = Path::new(MUTANTS).join(name).join("schmitt");
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    library
        .save(folder.join(format!("{}.gds", case.cell)))
        .unwrap_or_else(|e| panic!("{}: {e}", folder.display()));
    for ending in ["spice", "lef"] {
        let file = format!("{}.{ending}", case.cell);
        fs::copy(built.join(&file), folder.join(&file))
            .unwrap_or_else(|e| panic!("{}: {e}", built.join(&file).display()));
    }

    // SIGNOFF
    let define = format!("mutant={name}");
    let args = ["run", CONFIG, "-D", &define, "--only", "drc,lvs"];
    let command = format!("signoff {}", args.join(" "));
    let (output, seconds) = {
        let _turn = SIGNOFF.lock().unwrap_or_else(|e| e.into_inner());
        let start = Instant::now();
        let output = Command::new("signoff")
            .args(args)
            .output()
            .unwrap_or_else(|e| panic!("{command}: {e}"));
        (output, start.elapsed().as_secs_f64())
    };
    let printed = String::from_utf8_lossy(&output.stdout);
    println!("{command}: {seconds:.1} s\n{printed}");
    assert!(
        output.status.code() != Some(2),
        "{command} could not read its configuration:\n{printed}{}",
        String::from_utf8_lossy(&output.stderr)
    );
    let [drc, lvs] = ["drc", "lvs"].map(|check| {
        status_of(&printed, check).unwrap_or_else(|| panic!("{command} printed no {check} status:\n{printed}"))
    });
    assert!(
        drc != "PASS" || lvs != "PASS",
        "known miss: {name} passed drc and lvs ({command}, {seconds:.1} s)"
    );
}

// CASES OF THE REVIEW'S SURVIVORS
#[test]
#[ignore = "known miss, listed in tests/misses"]
fn a_redundant_mcon_removed_is_caught() {
    caught("mcon_removed");
}

#[test]
#[ignore = "known miss, listed in tests/misses"]
fn an_li1_strap_moved_65_nm_is_caught() {
    caught("li1_shift_a");
}

#[test]
#[ignore = "known miss, listed in tests/misses"]
fn an_li1_strap_moved_70_nm_is_caught() {
    caught("li1_shift_b");
}

// READER
#[test]
fn a_garbled_description_is_refused() {
    let cases = [
        ("", "no cell line"),
        ("cell mocd3\n", "no change"),
        (
            "layer 67/20 box 0 0 1 1 remove\ncell mocd3\n",
            "line 1: a change before the cell line",
        ),
        ("cell mocd3\ncell mocd4\n", "line 2: a second cell line"),
        ("cell mocd3 mocd4\n", "line 1: `cell` takes one name"),
        (
            "cell mocd3\nmove 67/20 0 0 1 1\n",
            "line 2: neither a cell line nor a change",
        ),
        ("cell mocd3\nlayer 67/20 box 0 0 1 remove\n", "line 2"),
        ("cell mocd3\nlayer 67-20 box 0 0 1 1 remove\n", "is not NUMBER/DATATYPE"),
        (
            "cell mocd3\nlayer 67/20 box 0 0 1 1 delete\n",
            "must be `remove` or `move DX DY`",
        ),
        (
            "cell mocd3\nlayer 67/20 box 0 0 1 1 move 0.065\n",
            "must be `remove` or `move DX DY`",
        ),
        (
            "cell mocd3\nlayer 67/20 box 1 1 0 0 remove\n",
            "lower left corner first",
        ),
        (
            "cell mocd3\nlayer 67/20 box 0 0 1 1 move 0.0655 0\n",
            "finer than the 1 nm",
        ),
        (
            "cell mocd3\nlayer 67/20 box 0 0 1,5 1 remove\n",
            "is not a length in um",
        ),
        ("cell mocd3\nlayer 67/20 box 0 0 1. 1 remove\n", "is not a length in um"),
        (
            "cell mocd3\nlayer 67/20 box 0 0 1e3 1 remove\n",
            "is not a length in um",
        ),
    ];
    for (text, words) in cases {
        match read_case(text) {
            Ok(case) => panic!("{text:?} was read as {case:?}"),
            Err(e) => {
                let message = format!("{e:#}");
                assert!(message.contains(words), "{text:?}: {message}");
            }
        }
    }

    // The reader takes lengths as written, in either sign.
    let case = read_case("# a comment\ncell mocd3\n\nlayer 67/20 box -0.5 0 1.25 7 move -0.065 0.07\n").unwrap();
    assert_eq!(case.changes[0].lower, (-500, 0));
    assert_eq!(case.changes[0].upper, (1250, 7000));
    assert_eq!(case.changes[0].action, Action::Move { dx: -65, dy: 70 });
}

#[test]
fn a_shape_not_in_the_layout_is_refused() {
    let untouched = generated();
    let missing = [
        (
            "cell mocd3\nlayer 67/20 box 4.915 3.885 5.240 6.330 move 0.065 0\n",
            "mocd3: line 2: no 67/20 box 4.915 3.885 5.24 6.33 in the layout",
        ),
        (
            "cell mocd3\nlayer 67/44 box 4.910 3.885 5.240 6.330 remove\n",
            "mocd3: line 2: no 67/44 box 4.91 3.885 5.24 6.33 in the layout",
        ),
        (
            "cell mocd4\nlayer 67/20 box 4.910 3.885 5.240 6.330 remove\n",
            "no cell mocd4",
        ),
    ];
    for (text, words) in missing {
        let mut library = untouched.clone();
        let error = apply(&mut library, &read_case(text).unwrap()).unwrap_err();
        assert!(format!("{error:#}").contains(words), "{text:?}: {error:#}");
    }
}

#[test]
fn the_cases_fit_the_layout() {
    for name in ["mcon_removed", "li1_shift_a", "li1_shift_b"] {
        let path = Path::new(CASES).join(format!("{name}.txt"));
        let case = read_case(&fs::read_to_string(&path).unwrap()).unwrap();
        let mut library = generated();
        apply(&mut library, &case).unwrap_or_else(|e| panic!("{}: {e:#}", path.display()));
    }
}
