use std::fs;
use std::io;
use std::path::{Path, PathBuf};

use crate::cells::CellView;
use crate::layout::{gds, lef};

/// One file to be written, relative to the build folder.
pub struct View {
    pub path: PathBuf,
    pub bytes: Vec<u8>,
}

fn generator(cell: &str) -> String {
    // both integrators' arrays come from one generator
    let source = if cell.starts_with("caparray") { "caparray" } else { cell };
    format!("{cell}: written by kabquadsizer build from src/cells/{source}.rs, do not edit")
}

/// Renders every view in memory, so that nothing is written unless all of them succeed.
pub fn render(cells: &[CellView]) -> Result<Vec<View>, String> {
    let mut views = Vec::new();
    for cell in cells {
        let name = &cell.description.name;
        let spice = cell.description.spice(&generator(name));
        views.push(View {
            path: PathBuf::from("spice").join(format!("{name}.spice")),
            bytes: spice.into_bytes(),
        });
        let Some(layout) = &cell.layout else {
            continue;
        };
        let library = gds::library(name, &[layout]);
        views.push(View {
            path: PathBuf::from("gds").join(format!("{name}.gds")),
            bytes: gds::to_bytes(&library)?,
        });
        views.push(View {
            path: PathBuf::from("lef").join(format!("{name}.lef")),
            bytes: lef::to_text(&[layout], &generator(name))?.into_bytes(),
        });
    }
    Ok(views)
}

/// Writes each view through a temporary file beside it, then moves it into place.
pub fn write(out: &Path, views: &[View]) -> io::Result<()> {
    for view in views {
        let path = out.join(&view.path);
        if let Some(folder) = path.parent() {
            fs::create_dir_all(folder)?;
        }
        let temporary = path.with_extension(format!("tmp{}", std::process::id()));
        fs::write(&temporary, &view.bytes)?;
        fs::rename(&temporary, &path)?;
    }
    Ok(())
}
