#include "kit/netlist.h"

#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <vector>

#include "error.h"

namespace cuvol::kit {

namespace {

struct Block {
    size_t first = 0;
    size_t last = 0;
};

std::string lowered(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::vector<std::string> split(const std::string& text)
{
    std::istringstream stream(text);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

std::string first_word(const std::string& line)
{
    std::istringstream stream(line);
    std::string word;
    stream >> word;
    return word;
}

bool continues(const std::string& line)
{
    size_t at = line.find_first_not_of(" \t");
    return at != std::string::npos && line[at] == '+';
}

// statement with its continuation lines
std::string statement_at(const std::vector<std::string>& lines, size_t first, size_t& next)
{
    std::string joined = lines[first];
    next = first + 1;
    while (next < lines.size() && continues(lines[next])) {
        joined += " " + lines[next].substr(lines[next].find('+') + 1);
        ++next;
    }
    return joined;
}

// osdi device names must start with N, and nfin already sets the width, so W goes
std::string transistor(const std::string& statement)
{
    std::vector<std::string> words = split(statement);
    std::string line = "N" + words.front();
    bool comment = false;
    for (size_t i = 1; i < words.size(); ++i) {
        if (words[i].front() == '$')
            comment = true;
        if (!comment && (words[i].rfind("W=", 0) == 0 || words[i].rfind("w=", 0) == 0))
            continue;
        line += " " + words[i];
    }
    return line;
}

bool is_transistor(const std::string& line)
{
    return !line.empty() && (line[0] == 'M' || line[0] == 'm');
}

}

std::string prepare_netlist(const std::filesystem::path& kit_spice, const std::string& cell)
{
    std::ifstream file(kit_spice);
    if (!file)
        throw Error("kit netlist " + kit_spice.string() + " not found");
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(file, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        lines.push_back(line);
    }

    // subcircuit blocks
    std::map<std::string, Block> blocks;
    for (size_t i = 0; i < lines.size(); ++i) {
        if (lowered(first_word(lines[i])) != ".subckt")
            continue;
        std::vector<std::string> words = split(lines[i]);
        if (words.size() < 2)
            throw Error("nameless .subckt at line " + std::to_string(i + 1) + " of " + kit_spice.string());
        size_t end = i + 1;
        int depth = 1;
        for (; end < lines.size(); ++end) {
            std::string keyword = lowered(first_word(lines[end]));
            if (keyword == ".subckt")
                ++depth;
            else if (keyword == ".ends" && --depth == 0)
                break;
        }
        if (end >= lines.size())
            throw Error("subcircuit " + words[1] + " in " + kit_spice.string() + " has no .ends");
        blocks.emplace(words[1], Block{i, end});
        i = end;
    }

    if (blocks.find(cell) == blocks.end())
        throw Error("subcircuit " + cell + " not found in " + kit_spice.string());

    // instantiated subcircuits ahead of their users
    std::vector<std::string> order;
    std::set<std::string> visiting;
    auto visit = [&](auto&& self, const std::string& name, const std::string& user) -> void {
        if (std::find(order.begin(), order.end(), name) != order.end())
            return;
        auto found = blocks.find(name);
        if (found == blocks.end())
            throw Error("subcircuit " + name + " used by " + user + " not found in " + kit_spice.string());
        if (!visiting.insert(name).second)
            throw Error("subcircuit " + name + " in " + kit_spice.string() + " instantiates itself");
        for (size_t i = found->second.first + 1; i < found->second.last;) {
            size_t next = i;
            std::string statement = statement_at(lines, i, next);
            if (!statement.empty() && (statement[0] == 'x' || statement[0] == 'X')) {
                std::vector<std::string> words = split(statement);
                for (auto word = words.rbegin(); word != words.rend(); ++word) {
                    if (word->find('=') == std::string::npos && word->front() != '$') {
                        self(self, *word, name);
                        break;
                    }
                }
            }
            i = next;
        }
        visiting.erase(name);
        order.push_back(name);
    };
    visit(visit, cell, cell);

    std::string text = "* " + cell + " from " + kit_spice.filename().string() + "\n";
    for (const std::string& name : order) {
        const Block& block = blocks.at(name);
        for (size_t i = block.first; i <= block.last;) {
            if (is_transistor(lines[i])) {
                size_t next = i;
                text += transistor(statement_at(lines, i, next)) + "\n";
                i = next;
            } else {
                text += lines[i] + "\n";
                ++i;
            }
        }
        text += "\n";
    }
    return text;
}

std::filesystem::path write_netlist(const std::filesystem::path& kit_spice, const std::string& cell,
                                    const std::filesystem::path& folder)
{
    std::string text = prepare_netlist(kit_spice, cell);

    std::error_code code;
    std::filesystem::create_directories(folder, code);
    if (code)
        throw Error("cannot create folder " + folder.string() + ": " + code.message());

    std::filesystem::path target = folder / (cell + ".sp");
    std::filesystem::path temporary = folder / ("." + cell + ".sp." + std::to_string(::getpid()) + ".tmp");
    {
        std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
        out << text;
        out.close();
        if (!out) {
            std::filesystem::remove(temporary, code);
            throw Error("cannot write " + temporary.string());
        }
    }
    std::filesystem::rename(temporary, target, code);
    if (code) {
        std::filesystem::remove(temporary, code);
        throw Error("cannot rename " + temporary.string() + " to " + target.string());
    }
    return target;
}

}
