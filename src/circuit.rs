use std::fmt::Write;

use crate::layout::mim::{Mim, MODEL as MIM_MODEL};
use crate::layout::mos::{Mos, MosNets};
use crate::layout::{microns, Direction, PortUse};

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
    pub usage: PortUse,
}

impl Port {
    pub fn new(name: &str, direction: Direction, usage: PortUse) -> Port {
        Port {
            name: name.to_string(),
            direction,
            usage,
        }
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Element {
    Mos {
        name: String,
        mos: Mos,
        nets: MosNets,
    },
    Mim {
        name: String,
        mim: Mim,
        top: String,
        bottom: String,
    },
    /// An instance of another of the project's cells, its nets in the order of that cell's ports.
    Instance {
        name: String,
        cell: String,
        nets: Vec<String>,
    },
}

/// A cell as its netlist sees it. The layout generator of each cell draws from the same values.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Description {
    pub name: String,
    pub ports: Vec<Port>,
    pub elements: Vec<Element>,
}

impl Description {
    pub fn port(&self, name: &str) -> Option<&Port> {
        self.ports.iter().find(|p| p.name == name)
    }

    /// The subcircuit, preceded by a comment line naming its generator. A transistor of
    /// several fingers is written one finger to a line, as Magic extracts it.
    pub fn spice(&self, comment: &str) -> String {
        let mut text = String::new();
        let ports: Vec<&str> = self.ports.iter().map(|p| p.name.as_str()).collect();
        let _ = writeln!(text, "* {comment}");
        let _ = writeln!(text, ".subckt {} {}", self.name, ports.join(" "));
        for element in &self.elements {
            match element {
                Element::Mos { name, mos, nets } => {
                    for finger in 0..mos.fingers {
                        let suffix = if mos.fingers > 1 {
                            format!("_{finger}")
                        } else {
                            String::new()
                        };
                        let (drain, source) = if finger % 2 == 0 {
                            (&nets.drain, &nets.source)
                        } else {
                            (&nets.source, &nets.drain)
                        };
                        let _ = writeln!(
                            text,
                            "X{name}{suffix} {drain} {} {source} {} {} W={} L={}",
                            nets.gate,
                            nets.body,
                            mos.kind.model(),
                            microns(mos.width),
                            microns(mos.length)
                        );
                    }
                }
                Element::Instance { name, cell, nets } => {
                    let _ = writeln!(text, "X{name} {} {cell}", nets.join(" "));
                }
                Element::Mim { name, mim, top, bottom } => {
                    let _ = writeln!(
                        text,
                        "X{name} {top} {bottom} {MIM_MODEL} W={} L={}",
                        microns(mim.width),
                        microns(mim.length)
                    );
                }
            }
        }
        let _ = writeln!(text, ".ends {}", self.name);
        text
    }
}
